source /opt/signoff/sdc.tcl

# Whether the arc from one pin of a cell to its output inverts
proc inverts {from to} {
  set edges [get_timing_edges -from $from -to $to]
  set sense [lsort -unique [lmap edge $edges { get_property $edge sense }]]
  if {$sense ni {positive_unate negative_unate}} {
    error "inverts: [get_full_name $from] to [get_full_name $to] is $sense"
  }
  return [expr {$sense eq "negative_unate"}]
}

# The single load of a pin's net, and the output of its cell
proc next_stage {pin} {
  set loads [get_pins -of_objects [get_nets -of_objects $pin] -filter "direction == input"]
  if {[llength $loads] != 1} { error "next_stage: [get_full_name $pin] has [llength $loads] loads" }
  set cell [get_cells -of_objects $loads]
  return [list $loads [get_pins -of_objects $cell -filter "direction == output"]]
}

# The clock gate that an enable register feeds, through any buffers that
# repair has put on the enable: its clock input, enable input and output, and
# whether it inverts the clock
proc clock_gate {register} {
  set cells {}
  foreach cell [all_registers -cells] {
    if {[string match $register [get_full_name $cell]]} { lappend cells $cell }
  }
  if {[llength $cells] != 1} { error "clock_gate: $register matches [llength $cells] registers" }
  set pin [get_pins -of_objects $cells -filter "direction == output"]
  while 1 {
    lassign [next_stage $pin] enable pin
    set inputs [get_pins -of_objects [get_cells -of_objects $pin] -filter "direction == input"]
    if {[llength $inputs] == 2} break
    if {[llength $inputs] != 1} { error "clock_gate: [get_full_name $pin] is no two-input gate" }
  }
  set clock [lsearch -inline -not -exact $inputs $enable]
  return [list $clock $enable $pin [inverts $clock $pin]]
}

# OpenSTA takes a gated clock's late latency through the enable register, so
# the gate's output carries a clock of its own that follows clk alone. That
# clock hides the enable from the inferred gating checks, so data checks
# stand in for them: the enable settles before clk rises and changes only
# after clk falls. They are zero-cycle checks, and the multicycle paths move
# them to the next rising and the same falling edge. Synthesis may build the
# gate as an inverting one followed by inverters.
proc gated_clock {name register} {
  lassign [clock_gate $register] clock enable output inverted
  create_generated_clock -name $name -combinational {*}[expr {$inverted ? "-invert" : ""}] \
    -source [get_ports clk] $output
  set_data_check -rise_from $clock -to $enable -setup 0
  set_data_check -fall_from $clock -to $enable -hold 0
  set_multicycle_path 1 -setup -through $enable
  set_multicycle_path -1 -hold -through $enable
  return $output
}

# A clock forwarded from a gate's clock to an output port, behind buffers and inverters
proc forwarded_clock {name master port} {
  set source [get_property [get_clocks $master] sources]
  set inverted 0
  set pin $source
  while {[llength [get_ports -quiet -of_objects [get_nets -of_objects $pin]]] == 0} {
    lassign [next_stage $pin] input output
    if {[inverts $input $output]} { set inverted [expr {!$inverted}] }
    set pin $output
  }
  create_generated_clock -name $name -source $source -master_clock $master -divide_by 1 \
    {*}[expr {$inverted ? "-invert" : ""}] [get_ports $port]
}

# CLOCKS
# The comparator clock leaves at ctrl[10] as a forwarded clock of its gate, so
# that port has no output delay and the comparator's decision counts from it.
create_clock -name clk -period 31.25 [get_ports clk]
gated_clock clkc_gate clkc_enable*
forwarded_clock clkc clkc_gate {ctrl[10]}
gated_clock code_clk load_latched*

# DRIVERS AND LOADS
# Every input comes through a kit buffer, every output drives kit buffers in
# the converter, and each net carries about 10 fF of wiring.
set wiring 0.010
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load [expr {$wiring + 0.0023}] [get_ports {ctrl[18]}]
set_load [expr {$wiring + 0.0026}] [get_ports {ctrl[17] ctrl[16] ctrl[15] ctrl[13] ctrl[12] ctrl[11]}]
set_load [expr {$wiring + 0.0086}] [get_ports {ctrl[14]}]
set_load [expr {$wiring + 0.0037}] [get_ports {ctrl[10]}]
set_load [expr {$wiring + 0.0311}] [get_ports {ctrl[9]}]
set_load [expr {$wiring + 0.0149}] [get_ports {ctrl[8]}]
set_load [expr {$wiring + 0.0083}] [get_ports {ctrl[7]}]
set_load [expr {$wiring + 0.0051}] [get_ports {ctrl[6] ctrl[5] ctrl[4] ctrl[3] ctrl[2] ctrl[1] ctrl[0]}]
set_load [expr {$wiring + 0.005}] [get_ports {code[*] valid}]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# INPUTS
# The comparator decides 4.2 ns (ff) to 8.6 ns (ss) after clkc rises, counted
# with the kit buffers on clkc and comp, and the SAR register takes the decision
# at the falling edge of clk.
set_input_delay -clock clkc -max 9.0 [get_ports comp]
set_input_delay -clock clkc -min 4.0 [get_ports comp]

# rst_n is released while clk is low, and a falling-edge register retimes it.
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -clock_fall -max 12.0 [get_ports rst_n]
set_input_delay {*}$outside -clock_fall -min 2.0 [get_ports rst_n]

# OUTPUTS
# Phases, bits and the code must reach their ports within 3 ns of the clock
# edge that launches them, so the analog half cycles lose no more. The budget
# applies from both edges because outputs are launched by either.
set outputs [get_ports {ctrl[18] ctrl[17] ctrl[16] ctrl[15] ctrl[14] ctrl[13] ctrl[12] ctrl[11]
                        ctrl[9] ctrl[8] ctrl[7] ctrl[6] ctrl[5] ctrl[4] ctrl[3] ctrl[2] ctrl[1] ctrl[0]
                        code[*] valid}]
set budget 3.0
set_output_delay {*}$outside -max [expr {31.25 / 2 - $budget}] $outputs
set_output_delay {*}$outside -min 0.0 $outputs
set_output_delay {*}$outside -clock_fall -max [expr {31.25 / 2 - $budget}] -add_delay $outputs
set_output_delay {*}$outside -clock_fall -min 0.0 -add_delay $outputs
