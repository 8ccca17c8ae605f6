# PRAWL synthesis (yosys -c): any Verilog design onto the PRAWL typical Liberty.
# Environment: VERILOG_FILES, TOP, LIB_TT, PLATFORM_TCL (clock period: prawl(clock_period)), OUT_V, OUT_STAT
yosys -import
source $::env(PLATFORM_TCL)
set lib $::env(LIB_TT)
set top $::env(TOP)

foreach f $::env(VERILOG_FILES) {
    if {![file readable $f]} { error "synth: Verilog file '$f' not found" }
}
# row cells as black boxes, so hand-instantiated cells resolve
read_liberty -lib $lib
foreach f $::env(VERILOG_FILES) { read_verilog -defer -sv $f }
# an unknown top stops here (hierarchy -check)
if {[catch {hierarchy -check -top $top} msg]} { error "synth: top '$top' not found or unresolved: $msg" }
synth -top $top -flatten

# cells synthesis must not pick: TIMBER (dont_use), taps, fillers, ties (hilomap places those)
set dont_use {}
foreach c $prawl(no_synth) { lappend dont_use -dont_use $c }
dfflibmap -liberty $lib {*}$dont_use
opt
abc -D [expr {$prawl(clock_period) * 1000.0}] -liberty $lib {*}$dont_use
opt_clean
setundef -zero
splitnets -ports -format __
# assign statements between ports become buffers (LVS and DEF need a driver cell)
insbuf -buf $prawl(buf_cell) $prawl(buf_in) $prawl(buf_out)
# then every constant, the buffers' too, comes from a tie cell of its own: fanout 1 (no
# -singleton), so no tie net spans the block
hilomap -hicell $prawl(tiehi_cell) $prawl(tiehi_port) -locell $prawl(tielo_cell) $prawl(tielo_port)
opt_clean -purge
check -assert

tee -o $::env(OUT_STAT) stat -liberty $lib
write_verilog -noattr -noexpr -nohex -nodec $::env(OUT_V)
# nothing constant may be left on a cell pin or a port: the router cannot route a bare 1'b0
set f [open $::env(OUT_V)]
set consts [regexp -all -inline -line {^.*\d+'[bhd][0-9a-fA-FxXzZ_]+.*$} [read $f]]
close $f
if {[llength $consts]} {
    error "synth: [llength $consts] constant connections left in $::env(OUT_V), e.g.\n[join [lrange $consts 0 4] \n]"
}
