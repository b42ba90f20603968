# phase decoder to sg13g2 cells
yosys -import
set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

read_slang -I rtl rtl/phase_decoder.sv
hierarchy -check -top phase_decoder
synth -top phase_decoder -flatten
abc -liberty $liberty
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge
# an output that equals an input gets a buffer, so each port has its own net
insbuf -buf sg13g2_buf_1 A X
tee -o build/logic/phase_decoder.stat stat -liberty $liberty
write_verilog -noattr build/logic/phase_decoder.v
write_json build/logic/phase_decoder.json
