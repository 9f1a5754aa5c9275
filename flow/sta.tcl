# one corner at a time, as sign-off reads a layout: its own libraries, the project's SDC and,
# once routed, the extracted parasitics with propagated clocks

set stage $::env(STA_STAGE)
set corner $::env(STA_CORNER)
set design [dict get {floorplan 2_floorplan final 6_final} $stage]
set report [file join $::env(REPORTS_DIR) sta_${stage}_${corner}.rpt]
file delete -force $report

proc line {text} {
  upvar #0 report report
  set channel [open $report a]
  puts $channel $text
  close $channel
}

proc section {name} {
  line "== $name"
}

proc into {script} {
  upvar #0 report report
  sta::redirect_file_append_begin $report
  uplevel 1 $script
  sta::redirect_file_end
}

# design
source $::env(PLATFORM_TCL)
foreach library $::env([string toupper $corner]_LIB_FILES) {
  read_liberty $library
}
read_db [file join $::env(RESULTS_DIR) $design.odb]
read_sdc $::env(SDC_FILE)
if {$stage eq "final"} {
  read_spef [file join $::env(RESULTS_DIR) 6_final.spef]
  set_propagated_clock [all_clocks]
}

# what was read
section "stage $stage corner $corner"
into {report_units}
foreach library [get_libs *] {
  line "library [get_name $library]"
}

# clocks
section clocks
into {report_clock_properties}
foreach clock [all_clocks] {
  line "clock [get_name $clock] sources [lmap pin [get_property $clock sources] {get_full_name $pin}]"
}

# every port but the clock's own, with the clocks that time it; of each path only the
# lines that name its ends and its type are kept
proc ends {args} {
  sta::redirect_string_begin
  report_checks {*}$args -format short
  set text [sta::redirect_string_end]
  foreach row [split $text "\n"] {
    if {[regexp {^(Startpoint|Endpoint|Path Type):|^No paths found} $row]} {
      line $row
    }
  }
}

section ports
foreach port [all_inputs] {
  if {[get_full_name $port] eq "ck2g"} continue
  line "port [get_full_name $port] in"
  ends -from $port -path_delay max
  ends -from $port -path_delay min
}
foreach port [all_outputs] {
  line "port [get_full_name $port] out"
  ends -to $port -path_delay max
  ends -to $port -path_delay min
}

section check_setup
into {check_setup -verbose}

# worst path of each group, then the worst of all
foreach group {ck2g ck1g asynchronous} {
  foreach {check delay} {setup max hold min} {
    section "group $group $check"
    into {
      report_checks -path_group $group -path_delay $delay -format full_clock_expanded \
        -fields {slew cap fanout} -digits 2
    }
  }
}
section worst
into {report_worst_slack -max -digits 2}
into {report_worst_slack -min -digits 2}
into {report_tns -digits 2}

section end
