package rx_ctrl_cfg_pkg;

  // sequencer states, as the status register shows them
  localparam logic [3:0] StBias      = 4'd0;
  localparam logic [3:0] StIdle      = 4'd1;
  localparam logic [3:0] StBaseline  = 4'd2;
  localparam logic [3:0] StReference = 4'd3;
  localparam logic [3:0] StPost      = 4'd4;
  localparam logic [3:0] StPre       = 4'd5;
  localparam logic [3:0] StPostCheck = 4'd6;
  localparam logic [3:0] StRpCheck   = 4'd7;
  localparam logic [3:0] StPrbs      = 4'd8;
  localparam logic [3:0] StLevel     = 4'd9;
  localparam logic [3:0] StScan      = 4'd10;
  localparam logic [3:0] StWalk      = 4'd11;
  localparam logic [3:0] StSettle    = 4'd12;
  localparam logic [3:0] StLockCheck = 4'd13;
  localparam logic [3:0] StLocked    = 4'd14;

  localparam logic [2:0] CauseNone         = 3'd0;
  localparam logic [2:0] CauseTimeout      = 3'd1;
  localparam logic [2:0] CauseBaselineLow  = 3'd2;
  localparam logic [2:0] CauseBaselineHigh = 3'd3;
  localparam logic [2:0] CauseLevelLow     = 3'd4;
  localparam logic [2:0] CauseRpLow        = 3'd5;

  localparam logic [1:0] BcIdle   = 2'd0;
  localparam logic [1:0] BcPilotP = 2'd1;
  localparam logic [1:0] BcPilotD = 2'd2;
  localparam logic [1:0] BcPrbs   = 2'd3;

  localparam logic [1:0] CdrHold    = 2'd0;
  localparam logic [1:0] CdrLevel   = 2'd1;
  localparam logic [1:0] CdrAcquire = 2'd2;
  localparam logic [1:0] CdrLoop    = 2'd3;

  // register map
  localparam logic [3:0] AddrStatus    = 4'h0;
  localparam logic [3:0] AddrTaps      = 4'h1;
  localparam logic [3:0] AddrCodes     = 4'h2;
  localparam logic [3:0] AddrRp        = 4'h3;
  localparam logic [3:0] AddrRdPos     = 4'h4;
  localparam logic [3:0] AddrRdNeg     = 4'h5;
  localparam logic [3:0] AddrReference = 4'h6;
  localparam logic [3:0] AddrBase0     = 4'h7;
  localparam logic [3:0] AddrBase1     = 4'h8;
  localparam logic [3:0] AddrBase2     = 4'h9;
  localparam logic [3:0] AddrPrbsCount = 4'hA;
  localparam logic [3:0] AddrMinimum   = 4'hB;
  localparam logic [3:0] AddrReading   = 4'hC;
  localparam logic [3:0] AddrTimeout   = 4'hD;
  localparam logic [3:0] AddrBiasWait  = 4'hE;
  localparam logic [3:0] AddrLevel     = 4'hF;

  // register defaults
  localparam logic [7:0]  RpMinimumDefault       = 8'd32;
  localparam logic [5:0]  LevelMinimumDefault  = 6'd11;
  localparam logic [7:0]  SettleDefault        = 8'd100;
  localparam logic [3:0]  DPlusDefault         = 4'd5;
  localparam logic [3:0]  DMinusDefault        = 4'd2;
  localparam logic [15:0] TimeoutScaleDefault  = 16'd64;
  localparam logic [15:0] BiasWaitDefault      = 16'd1000;
  localparam logic [7:0]  ThresholdStepDefault = 8'd96;
  localparam logic [3:0]  LockLengthDefault    = 4'd10;

  // detector and back-channel timing, ck1g cycles
  localparam int unsigned ResetCycles = 4;
  localparam int unsigned BcWait      = 112;

  // clock recovery
  localparam int unsigned LevelCycles = 512;
  localparam int unsigned LevelWindow = 8;
  localparam int unsigned ScanDwell   = 16;
  localparam int unsigned ScanWords   = 8;
  localparam int unsigned LoopSettle  = 1024;
  localparam int unsigned StepGap     = 4;
  localparam int unsigned AccBits     = 12;
  localparam int unsigned PropShift   = 4;
  localparam int unsigned IntShift    = 10;

  // time-out of each state in ticks of the time-out scale
  function automatic logic [9:0] timeout_ticks(logic [3:0] state);
    unique case (state)
      StBias:      timeout_ticks = 10'd64;
      StIdle:      timeout_ticks = 10'd8;
      StBaseline:  timeout_ticks = 10'd32;
      StReference: timeout_ticks = 10'd16;
      StPost:      timeout_ticks = 10'd256;
      StPre:       timeout_ticks = 10'd192;
      StPostCheck: timeout_ticks = 10'd64;
      StRpCheck:   timeout_ticks = 10'd32;
      StPrbs:      timeout_ticks = 10'd8;
      StLevel:     timeout_ticks = 10'd32;
      StScan:      timeout_ticks = 10'd32;
      StWalk:      timeout_ticks = 10'd8;
      StSettle:    timeout_ticks = 10'd32;
      StLockCheck: timeout_ticks = 10'd128;
      default:     timeout_ticks = 10'd0;
    endcase
  endfunction

  // interpolator controls {sq, si, q[15:0]} of a code
  function automatic logic [17:0] pi_controls(logic [5:0] code);
    logic [4:0]  units;
    logic [15:0] thermometer;
    units = code[4] ? 5'd16 - {1'b0, code[3:0]} : {1'b0, code[3:0]};
    for (int unit = 0; unit < 16; unit++) thermometer[unit] = 5'(unit) < units;
    pi_controls = {code[5], code[5] ^ code[4], thermometer};
  endfunction

endpackage
