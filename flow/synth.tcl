# Yosys synthesis of one block onto the thickhop cells only (issue 6).
# yosys -c flow/synth.tcl   env: BLOCK (top), RTL (verilog file), LIB (tt Liberty), OUT (dir)
yosys -import
set block $::env(BLOCK)
set lib   $::env(LIB)
set out   $::env(OUT)
# cells that ABC must never pick: the level shifter (function X = A, not a buffer), the
# tie cell (hilomap places it), physical cells, and the cells the RTL instantiates
# structurally (ABC would otherwise use them as random gates)
set dont {thickhop__lsup_1 thickhop__conb_1 thickhop__incdec_1 thickhop__fa_1
          thickhop__ha_1 thickhop__pri_1 thickhop__decap_4 thickhop__tap
          thickhop__fill_1 thickhop__fill_2 thickhop__fill_4}
read_liberty -lib $lib
read_verilog -sv $::env(RTL)
hierarchy -check -top $block
synth -top $block -flatten
dfflibmap -liberty $lib
opt_clean
set du {}
foreach c $dont { lappend du -dont_use $c }
abc -liberty $lib {*}$du
setundef -zero
hilomap -singleton -hicell thickhop__conb_1 HI -locell thickhop__conb_1 LO
# outputs driven straight from another port or from the same net: a buffer cell
opt_clean -purge
insbuf -buf thickhop__buf_2 A X
opt_clean
check -assert
tee -o $out/$block.syn.stat stat -liberty $lib
write_verilog -noattr -noexpr -nohex -nodec $out/$block.syn.v
