# Sequencer synthesis onto sg13g2_stdcell
yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out $::env(SEQ_BUILD)

# Kit cells stay black boxes, so the two clock gates pass through untouched
read_liberty -lib $liberty
read_slang logic/askrx_seq.sv --top askrx_seq
hierarchy -check -top askrx_seq

synth -top askrx_seq -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean -purge

# Constants become tie cells, and outputs that share a net get their own buffer
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
insbuf -buf sg13g2_buf_1 A X
opt_clean -purge

check -assert
tee -o $out/askrx_seq_stat.txt stat -liberty $liberty
write_verilog -noattr -noexpr $out/askrx_seq_syn.v
write_json $out/askrx_seq_syn.json
