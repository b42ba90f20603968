# trim search to sg13g2 cells, for timing it on transistors
yosys -import
set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

read_slang -I rtl rtl/trim_sar.sv
hierarchy -check -top trim_sar
synth -top trim_sar -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge
insbuf -buf sg13g2_buf_1 A X
tee -o build/logic/trim_sar.stat stat -liberty $liberty
write_json build/logic/trim_sar.json
