* divtap_hv macro with sequencer
.subckt divtap_hv_macro VDD VDDH VSS VREFH VREFL IBIAS CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 EN RST_N CLK READY OUT

* Analog top
xanalog VDD VDDH VSS VREFH VREFL IBIAS CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 BIAS_EN CLAMP OUT divtap_hv

* Sample the logic inputs at mid-supply
aseq_in [%vd(CLK VSS) %vd(RST_N VSS) %vd(EN VSS)] [clk_d rst_n_d en_d] divtap_hv_seq_in
.model divtap_hv_seq_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=5p fall_delay=5p

* Run the sequencer in Icarus
* Keep the vectors in the module's port order (CLK RST_N EN, bias_en clamp ready); ivlng maps them by position.
aseq [clk_d rst_n_d en_d] [bias_en_d clamp_d ready_d] divtap_hv_seq
.model divtap_hv_seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/divtap_seq.vvp"] delay=200p

* Drive the sequencer's flop outputs at {vdd} levels
* out_low is ground, so VSS must be the bench's ground.
aseq_out [bias_en_d clamp_d ready_d] [bias_en_q clamp_q ready_q] divtap_hv_seq_out
.model divtap_hv_seq_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p

* Output drivers of the sequencer on VDD
* A bridge holds its level whatever VDD does. These inverter pairs stand for the cells' own drivers,
* so that BIAS_EN, CLAMP and READY fall with VDD when it is lost.
xbeb1p bias_en_b bias_en_q VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xbeb1n bias_en_b bias_en_q VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xbeb2p BIAS_EN bias_en_b VDD VDD sg13_lv_pmos w=1u l=0.13u
xbeb2n BIAS_EN bias_en_b VSS VSS sg13_lv_nmos w=0.6u l=0.13u
xclb1p clamp_b clamp_q VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xclb1n clamp_b clamp_q VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xclb2p CLAMP clamp_b VDD VDD sg13_lv_pmos w=1u l=0.13u
xclb2n CLAMP clamp_b VSS VSS sg13_lv_nmos w=0.6u l=0.13u
xrdb1p ready_b ready_q VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xrdb1n ready_b ready_q VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xrdb2p READY ready_b VDD VDD sg13_lv_pmos w=1u l=0.13u
xrdb2n READY ready_b VSS VSS sg13_lv_nmos w=0.6u l=0.13u

.ends divtap_hv_macro
