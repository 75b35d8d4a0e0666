yosys -import

set liberty $::env(LIBERTY)
set out $::env(LOGIC_OUT)

set sources [lsort [glob rtl/*.sv]]

# READ
read_liberty -lib $liberty
read_slang --top txclk_ctrl {*}$sources
hierarchy -check -top txclk_ctrl

# GENERIC SYNTHESIS
synth -top txclk_ctrl -flatten

# FLOPS
dfflibmap -liberty $liberty -dont_use sg13g2_dfrbp_2

# Every asynchronous reset net gets a buf_16, which drives the whole clk_ref2 domain within the
# kit's slew and load limits. Unbuffered, the release would take 17 ns. The flow builds a tree later.
setattr -set clkbuf_sink 1 =sg13g2_dfrbpq_1/w:RESET_B
clkbufmap -buf sg13g2_buf_16 X:A

# GATES: delay mapping to half a clk_ref2 period, then buffering and sizing
set constraints [open $out/abc.constr w]
puts $constraints "set_driving_cell sg13g2_buf_4"
puts $constraints "set_load 0.006"
close $constraints
abc -liberty $liberty -constr $out/abc.constr -D 6400 \
    -script "+strash;&get,-n;&fraig,-x;&put;scorr;dc2;strash;&get,-n;&dch,-f;&nf,{D};&put;buffer,-c;topo;stime,-c;upsize,-c;dnsize,-c"

# NETLIST
setundef -zero
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
splitnets
opt_clean -purge
check -assert
tee -o $out/synth_stat.txt stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec $out/txclk_ctrl.v
