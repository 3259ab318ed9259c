* divtap macro with sequencer
.subckt divtap_macro VDD VSS VREFH VREFL IBIAS CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 EN RST_N CLK READY OUT

* Analog top
xanalog VDD VSS VREFH VREFL IBIAS CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 BIAS_EN CLAMP OUT divtap

* Sample the logic inputs at mid-supply
aseq_in [%vd(CLK VSS) %vd(RST_N VSS) %vd(EN VSS)] [clk_d rst_n_d en_d] divtap_seq_in
.model divtap_seq_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=5p fall_delay=5p

* Run the sequencer in Icarus
* Keep the vectors in the module's port order (CLK RST_N EN, bias_en clamp ready); ivlng maps them by position.
* Delay is the clock-to-Q of the kit's sg13g2_dfrbp_1 at typical with a light load.
aseq [clk_d rst_n_d en_d] [bias_en_d clamp_d ready_d] divtap_seq
.model divtap_seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/divtap_seq.vvp"] delay=200p

* Drive the control pins at supply level
* Take out_high from the deck's {vdd}; out_low is ground, so VSS must be the bench's ground.
aseq_out [bias_en_d clamp_d ready_d] [BIAS_EN CLAMP READY] divtap_seq_out
.model divtap_seq_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p

.ends
