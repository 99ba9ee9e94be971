set flow_dir [file dirname [file normalize [info script]]]
set project_dir [file dirname $flow_dir]

proc setting {name default} {
  if {[info exists ::env($name)] && $::env($name) ne ""} {
    return $::env($name)
  }
  return $default
}

proc stop {message} {
  puts stderr "flow: $message"
  exit 1
}

# LIBRARY
if {![info exists ::env(PDK_ROOT)]} {
  stop "PDK_ROOT is not set, so the kit's technology LEF cannot be read"
}
set tech_lef $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
if {![file exists $tech_lef]} {
  stop "no technology LEF at $tech_lef"
}
set lefs [concat $tech_lef $project_dir/lef/op12_site.lef [lsort [glob $project_dir/lef/op12_*_*.lef]]]
# The LEF reader only warns on a malformed statement and reads on, so any warning stops the flow.
utl::teeStringBegin
foreach lef $lefs {
  read_lef $lef
}
foreach line [split [utl::teeStringEnd] "\n"] {
  if {[regexp {(WARNING|ERROR) [A-Z]+-\d+\]} $line]} {
    stop "reading the LEF views: [string trim $line]"
  }
}

# The flow times nothing, so the cells need no Liberty.
suppress_message ORD 2011

# NETLIST
# OpenSTA only warns where an instance names a cell or a pin that the LEF lacks, and then drops the connection,
# so every warning of the reader stops the flow here.
proc statement_head {path number} {
  set file [open $path]
  set lines [split [read $file] "\n"]
  close $file
  return [lindex [lindex $lines [expr {$number - 1}]] 0]
}

proc read_netlist {path top} {
  if {![file exists $path]} {
    stop "no netlist at $path"
  }
  utl::teeStringBegin
  set failed [catch {
    read_verilog $path
    link_design $top
  } error]
  set log [utl::teeStringEnd]

  set problems {}
  foreach line [split $log "\n"] {
    if {[regexp {module (\S+) not found\. Creating black box for (\S+)\.} $line -> cell instance]
        || [regexp {instance (\S+) LEF master (\S+) not found} $line -> instance cell]} {
      lappend problems "cell $cell of instance $instance has no LEF"
    } elseif {[regexp {line (\d+), instance (\S+) port (\S+) not found} $line -> number instance pin]} {
      lappend problems "cell [statement_head $path $number] has no pin $pin (instance $instance)"
    } elseif {[regexp {(WARNING|ERROR) (STA|ORD|ODB)-\d+\] (.*)} $line -> level tool text]} {
      lappend problems $text
    }
  }
  if {$problems ne ""} {
    stop "netlist $path: [join [lsort -unique $problems] {; }]"
  }
  if {$failed} {
    stop "netlist $path could not be read: $error"
  }
}

# PIN ACCESS
# The detailed router needs an access point on every pin it connects; it stops at the first pin without one.
proc check_pin_access {} {
  utl::teeStringBegin
  set failed [catch {pin_access} error]
  set log [utl::teeStringEnd]
  if {!$failed} {
    return
  }
  if {[regexp {No access point for (\S+)/([^/\s]+) \((\S+)\)} $log -> instance pin cell]} {
    stop "pin $pin of $cell (instance $instance) has no access point, so the router cannot reach it"
  }
  stop "pin access failed: $error"
}

# BLOCK
# Instances and signal connections of the netlist, taps and fill aside
proc connections {block} {
  set links {}
  foreach inst [$block getInsts] {
    if {[[$inst getMaster] getType] in {CORE_WELLTAP CORE_SPACER}} {
      continue
    }
    lappend links [list [$inst getName] [[$inst getMaster] getName]]
    foreach iterm [$inst getITerms] {
      set net [$iterm getNet]
      if {$net ne "NULL" && [$net getSigType] eq "SIGNAL"} {
        lappend links [list [$inst getName] [[$iterm getMTerm] getName] [$net getName]]
      }
    }
  }
  return [lsort $links]
}

# Area of the instances in um2, fill aside
proc cell_area {block} {
  set dbu [$block getDbUnitsPerMicron]
  set area 0.0
  foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if {[$master getType] ne "CORE_SPACER"} {
      set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}]
    }
  }
  return $area
}

# ROUTER LOG
# The router prints its wire lengths after every iteration; the last, after it completes, are the block's.
proc route_figures {log} {
  set violations [lmap {line count} [regexp -all -inline {Number of violations = (\d+)} $log] {set count}]
  set summary_at [string last "Complete detail routing" $log]
  set summary [string range $log [expr {max(0, $summary_at)}] end]
  if {$violations eq "" || $summary_at < 0
      || ![regexp {Total wire length = (\d+) um} $summary -> wirelength]
      || ![regexp {Total wire length on LAYER met1 = (\d+) um} $summary -> met1]} {
    stop "the detailed router's log has no violation count or no final wire length"
  }
  return [dict create violations $violations wirelength $wirelength met1 $met1]
}
