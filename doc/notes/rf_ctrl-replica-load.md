# rf_ctrl replica too fast at ff

In the first five-corner run the write enable latch output (wen_l) settled only 115 ps before the write clock gate closed on the replica clock at ff, against a setup of up to 120 ps for sg13g2_lgcp_1 in the kit's slow Liberty. The margin from the last wa or wd bit to wr_en was 146 ps at ff. Each replica stage drove a single kit gate input (about 3 fF), while the stages that it copies drive 5 to 16 fF, so the replica ran ahead of the real write path.

Every replica stage now carries dummy inverter inputs that bring its load to that of the stage it copies (12 fF on the latch output, about 6 fF on the address complement and the predecoder NAND3, 16 fF on the predecoder line). The synthesis script checks that the nine load cells survive mapping.
