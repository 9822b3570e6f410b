yosys -import

set lib_args {}
foreach lib $::env(SYNTH_LIBS) {
  lappend lib_args -liberty $lib
}
set dont_use_args {}
foreach cell $::env(SYNTH_DONT_USE) {
  lappend dont_use_args -dont_use $cell
}

read_liberty -overwrite -setattr liberty_cell -lib {*}$::env(SYNTH_LIBS)
read_slang --top ctrl {*}$::env(SYNTH_SOURCE)

synth -top ctrl -flatten -noabc

# read_slang turns an incomplete always_comb into a logic loop, not a latch, so both are refused
select -assert-none {t:$dlatch} {t:$adlatch} {t:$dlatchsr} {t:$_DLATCH_*} {t:$_DLATCHSR_*} {t:$sr} {t:$_SR_*}
check -assert

dfflibmap {*}$lib_args {*}$dont_use_args
opt
setundef -zero
set constraints [open $::env(SYNTH_DIR)/abc.constr w]
puts $constraints "set_driving_cell $::env(SYNTH_DRIVER)"
puts $constraints "set_load $::env(SYNTH_LOAD)"
close $constraints
# abc cannot use the multi-output full adder and warns about it, so it is left out here
abc -script $::env(FLOW_HOME)/scripts/abc_speed.script {*}$lib_args {*}$dont_use_args \
  -dont_use FAx1_ASAP7_75t_* -constr $::env(SYNTH_DIR)/abc.constr
opt_clean -purge

hilomap -singleton -hicell {*}$::env(SYNTH_TIEHI) -locell {*}$::env(SYNTH_TIELO)

select -assert-none t:DHL* t:DLL*
check -assert -mapped
tee -o $::env(SYNTH_DIR)/stat.txt stat {*}$lib_args
write_verilog -noattr $::env(SYNTH_DIR)/ctrl.v
