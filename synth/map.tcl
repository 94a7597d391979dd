# Maps rtl/reg8_cg.v onto a written corner library and the kit's combinational cells.
# yosys -c synth/map.tcl, with LIBERTY, KIT_LIBS, MODELS, RTL and OUT set in the environment.

set liberty $::env(LIBERTY)
set kit_libs $::env(KIT_LIBS)
set out $::env(OUT)
set out_dir [file dirname $out]
file mkdir $out_dir

# the flow's own ASAP7 settings, read from its platform file
proc flow_setting {name} {
  set file [open $::env(FLOW_HOME)/platforms/asap7/config.mk]
  set value {}
  foreach line [split [read $file] \n] {
    if {[regexp "^export\\s+${name}\\s*(\\?=|\\+=|=)\\s*(.*)$" $line -> operator words]} {
      if {$operator eq "+="} { append value " $words" } elseif {$value eq ""} { set value $words }
    }
  }
  close $file
  if {$value eq ""} { error "$name is not set in the flow's ASAP7 platform" }
  return [string map {$(PRIMARY_VT_TAG) R} [string trim $value]]
}

set dont_use {}
foreach pattern [flow_setting DONT_USE_CELLS] { lappend dont_use -dont_use $pattern }

yosys read_verilog -lib {*}[lsort [glob $::env(MODELS)/*.v]]
yosys read_verilog $::env(RTL)
yosys hierarchy -check -top reg8_cg
yosys synth -top reg8_cg -flatten

# Each register bit's cell takes the name of the bit (NAME[BIT]_reg), which the proof matches
# against the RTL.
yosys rename -wire -suffix _reg t:\$_DFF* t:\$_DLATCH*
set cell_args {}
foreach lib $liberty { lappend cell_args -liberty $lib }
yosys dfflibmap {*}$cell_args {*}$dont_use

set constraints [open $out_dir/abc.constr w]
puts $constraints "set_driving_cell [flow_setting ABC_DRIVER_CELL]"
puts $constraints "set_load [flow_setting ABC_LOAD_IN_FF]"
close $constraints

set liberty_args {}
foreach lib $kit_libs { lappend liberty_args -liberty $lib }
yosys abc -script $::env(FLOW_HOME)/scripts/abc_speed.script {*}$liberty_args {*}$dont_use -constr $out_dir/abc.constr
yosys opt_clean -purge

# no internal cell left, and each of the six cells in place
yosys select -assert-none t:\$*
foreach cell {DFFHQNx1 DFFLQNx1 DHLx1 SDFHx1 DFFASRHQNx1 ICGx2} {
  yosys select -assert-min 1 t:${cell}_ASAP7_75t_R
}

yosys tee -o $out_dir/cells.txt stat
yosys write_verilog -noattr -noexpr -nohex -nodec $out
