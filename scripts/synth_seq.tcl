set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
file mkdir build/seq

yosys read_slang rtl/fogquad_seq.sv --top fogquad_seq
yosys read_liberty -lib $liberty
yosys synth -top fogquad_seq -flatten

# KIT CELLS
yosys dfflibmap -liberty $liberty
yosys opt -purge
yosys abc -liberty $liberty
yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys opt_clean -purge
yosys autoname

# pre starts the wordline enable in the row decoder, so its gate gets twice the drive
yosys chtype -set sg13g2_nand2_2 c:pre_sg13g2_nand2_1_Y
yosys check -assert
yosys tee -o build/seq/stat.txt stat -liberty $liberty

yosys write_json build/seq/fogquad_seq.json
yosys write_verilog -noattr build/seq/fogquad_seq.v
