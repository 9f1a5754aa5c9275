# Deserialiser operating point at the fast corner

The first latch was a C2MOS clocked inverter followed by an inverter, which leaves its storage node floating while the latch holds. With 38 of these latches the operating point failed at ff (0 C) and with the tt models at 0 C, where gmin stepping and source stepping both failed and the device model returned NaN. At tt and ss it converged only through source stepping. Adding `.option rshunt=1e12` did not help the whole deserialiser.

The latch was changed to a transmission-gate latch with a clocked feedback gate, so every node has a driven path while the clocks stand still. The operating point now converges at tt, ss and ff, for two more devices per latch. The dividers keep their dynamic C2MOS stages, which converge once the latches around them are static.
