# Proves a mapped reg8_cg equal to its RTL, both read with the cells' Verilog models and flattened.
# yosys -c synth/proof.tcl, with RTL, NETLIST, MODELS, KIT_LIBS, OUT_DIR and MAX_STEPS set.

set kit_libs $::env(KIT_LIBS)
set models $::env(MODELS)
set out_dir $::env(OUT_DIR)
file mkdir $out_dir
set sequential {DFFHQNx1 DFFLQNx1 DHLx1 SDFHx1 DFFASRHQNx1 ICGx2}

proc read_side {files} {
  global kit_libs models
  yosys design -reset
  foreach lib $kit_libs { yosys read_liberty $lib }
  yosys read_verilog {*}[lsort [glob $models/*.v]]
  yosys read_verilog {*}$files
  yosys hierarchy -check -top reg8_cg
}

# A register bit NAME[BIT] of the RTL as a signal. Yosys counts bits from the wire's offset.
proc rtl_bit {name} {
  global out_dir
  if {![regexp {^(.*)\[([0-9]+)\]$} $name -> wire bit]} { return $name }
  yosys tee -q -o $out_dir/wire.il dump w:$wire
  set file [open $out_dir/wire.il]
  set text [read $file]
  close $file
  if {![regexp {wire width ([0-9]+)} $text -> width]} { error "the RTL has no register $wire" }
  set offset 0
  regexp {offset ([0-9]+)} $text -> offset
  if {$bit < $offset || $bit >= $offset + $width} { error "the RTL has no bit $name" }
  return "$wire\[[expr {$bit - $offset}]\]"
}

# state points: every instance of the six cells in the netlist
read_side $::env(NETLIST)
set selection {}
foreach cell $sequential { lappend selection t:${cell}_ASAP7_75t_R }
yosys select -write $out_dir/state_points.txt {*}$selection
set file [open $out_dir/state_points.txt]
set points {}
foreach line [split [string trim [read $file]] \n] { lappend points [lindex [split $line /] 1] }
close $file
if {[llength $points] == 0} { error "the netlist holds none of the six cells" }

# The miter compares every state point besides the outputs, as an equivalence checker maps
# registers by name. Without them the induction never closes: with EN low a gated register can
# differ for any number of cycles before an output shows it. An instance named NAME[BIT]_reg stands
# for that bit of the RTL, and one that the RTL instantiates too (the clock gate, the scan flop) for
# its own model's state.
proc expose_points {side} {
  global points
  set index 0
  foreach point $points {
    yosys add -output state_$index 1
    if {$side eq "gate" || ![string match *_reg $point]} {
      yosys connect -set state_$index "\\$point.stored"
    } else {
      yosys connect -set state_$index [rtl_bit [string range $point 0 end-4]]
    }
    incr index
  }
}

# clk2fflogic keeps each latch as a latch (-nopeepopt), so that the clock gate's state is the
# state point above and not a flip-flop that the rewrite names anew.
foreach {side files} [list gold $::env(RTL) gate $::env(NETLIST)] {
  read_side $files
  yosys proc
  yosys flatten
  expose_points $side
  yosys opt_clean
  yosys clk2fflogic -nopeepopt
  yosys opt_clean
  yosys rename reg8_cg $side
  yosys design -stash $side
}

yosys design -reset
yosys design -copy-from gold -as gold gold
yosys design -copy-from gate -as gate gate
yosys miter -equiv -flatten -make_assert gold gate miter
yosys hierarchy -top miter
yosys sat -verify -tempinduct -prove-asserts -set-init-zero -maxsteps $::env(MAX_STEPS) miter
