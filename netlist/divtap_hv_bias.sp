* divtap_hv bias
.subckt divtap_hv_bias IBIAS PB PO PD PDB CLH VDDH VSS

* Output source line PO

* Diode POD, fed by the pin
xpod POD POD VDDH VDDH sg13_hv_pmos w=20u l=2u ng=4

* Pin switch
* PMOS with its gate at PD: the pin sits near 2.3 V, where an NMOS gate at VDDH would have little
* overdrive with its body at VSS. l 1u keeps it from leaking in power-down with VDDH across it.
xsw IBIAS PD POD VDDH sg13_hv_pmos w=2u l=1u

* Filter resistor from POD to PO, well on VDDH
xrfo1 POD nfo1 VDDH rhigh w=0.5u l=100u
xrfo2 nfo1 nfo2 VDDH rhigh w=0.5u l=100u
xrfo3 nfo2 nfo3 VDDH rhigh w=0.5u l=100u
xrfo4 nfo3 PO VDDH rhigh w=0.5u l=100u

* Bootstrap cap from PO to VDDH
* 4 pF with the output source's gates holds PO's residual under -36 dB at ff
xcpo PO VDDH cap_cmim w=52u l=52u

* Tie PO to POD in power-down and in the rough phase
xtpo PO FINE POD VDDH sg13_hv_pmos w=4u l=0.4u

* Tail and cascode line PB

* Diode PA
xdiode PA PA VDDH VDDH sg13_hv_pmos w=10u l=2u ng=2

* PA's current, turned round from POD
* hv NMOS pair, since the sink's drain sits at PA near 2.3 V
xpam NPA POD VDDH VDDH sg13_hv_pmos w=20u l=2u ng=4
xnpa NPA NPA VSS VSS sg13_hv_nmos w=4u l=8u
xpas PA NPA VSS VSS sg13_hv_nmos w=4u l=8u

* Filter resistor from PA to PB, well on VDDH
* Four units: PA's residual rises above 100 kHz, where POD's follows the pin's capacitance, and
* two units left PB at -31 dB at ff
xrf1 PA nf1 VDDH rhigh w=0.5u l=100u
xrf2 nf1 nf2 VDDH rhigh w=0.5u l=100u
xrf3 nf2 nf3 VDDH rhigh w=0.5u l=100u
xrf4 nf3 PB VDDH rhigh w=0.5u l=100u

* Bootstrap cap from PB to VDDH
xcpb PB VDDH cap_cmim w=44u l=44u

* Tie PB to PA in power-down and in the rough phase
xtpb PB FINE PA VDDH sg13_hv_pmos w=4u l=0.4u

* Landing
* From the enable until the hold runs out, extra units are tied to each line as diodes. In the
* rough phase, about 100 ns, a fixed sink draws about 5 uA a unit from them with POD and PA tied
* to the lines, so the lines and the pin's 1 pF come down together. The ties then open and the sink
* copies POD's current, so each line follows POD's gate voltage at many times a diode's gm while
* POD settles on the pin alone. A fixed sink alone left the lines 20 to 30 mV off at ss, and a
* copy alone made POD charge the pin by itself, about 250 ns at ss.

* Time the rough phase
* About 1 uA into 55 fF, off in power-down with its gate at PD
xtsrc TIMER PD VDDH VDDH sg13_hv_pmos w=0.3u l=25u
xtcap TIMER VSS cap_cmim w=6u l=6u
xtrst TIMER PD VSS VSS sg13_hv_nmos w=0.3u l=0.45u
* Sharp edges on ROUGH and FINE, since the fixed sinks stop as ROUGH falls and the copies start
* as FINE rises, and every ns between the two moves the lines by several mV
xt1p ROUGH TIMER VDDH VDDH sg13_hv_pmos w=1u l=0.4u
xt1n ROUGH TIMER VSS VSS sg13_hv_nmos w=0.5u l=0.45u
xt2p FINE ROUGH VDDH VDDH sg13_hv_pmos w=4u l=0.4u
xt2n FINE ROUGH VSS VSS sg13_hv_nmos w=2u l=0.45u

* Copy POD's current, two units
* It runs from the enable, so that NL is already near its operating point when the sinks switch over.
* l 4u on the NMOS mirror for a low drain conductance, since the sinks' drains sit about 1 V above
* NL. The lines still land 2 to 5 mV low.
xlm LM POD VDDH VDDH sg13_hv_pmos w=40u l=2u ng=8
xlms LM LAND NL VSS sg13_hv_nmos w=2u l=0.45u
xnl NL NL VSS VSS sg13_hv_nmos w=4u l=4u
xnlpd NL PD VSS VSS sg13_hv_nmos w=0.3u l=0.45u
xnloff NL LAND_B VSS VSS sg13_hv_nmos w=0.3u l=0.45u

* Hold PO with sixteen units
* Sixteen units against PO's 4 pF and the output source's gates. The sink is about 80 uA in the
* rough phase, then eight times the copy.
xlando XO XO VDDH VDDH sg13_hv_pmos w=320u l=2u ng=64
xtieo XO LAND_B PO VDDH sg13_hv_pmos w=8u l=0.4u
xsko3 XO LAND SKOL VSS sg13_hv_nmos w=2u l=0.45u
xsko2 SKOL FINE SKO VSS sg13_hv_nmos w=2u l=0.45u
xsko1 SKO NL VSS VSS sg13_hv_nmos w=32u l=4u ng=4
xsro2 XO ROUGH SRO VSS sg13_hv_nmos w=2u l=0.45u
xsro1 SRO PDB VSS VSS sg13_hv_nmos w=1.2u l=4.7u
xoffo XO LAND VDDH VDDH sg13_hv_pmos w=0.5u l=0.4u
* Dummy on the opposite phase, half the tie's width, takes back the tie's charge as it opens
xdmo PO LAND PO VDDH sg13_hv_pmos w=4u l=0.4u

* Hold PB with eight units
* The fixed sink draws about 8 uA a unit, since PB gets no help from the pin's charge and must
* travel as far as PO in the same time. The copy, four times, then pulls PB back up.
xlandb XB XB VDDH VDDH sg13_hv_pmos w=80u l=2u ng=16
xtieb XB LAND_B PB VDDH sg13_hv_pmos w=8u l=0.4u
xskb3 XB LAND SKBL VSS sg13_hv_nmos w=2u l=0.45u
xskb2 SKBL FINE SKB VSS sg13_hv_nmos w=2u l=0.45u
xskb1 SKB NL VSS VSS sg13_hv_nmos w=16u l=4u ng=2
xsrb2 XB ROUGH SRB VSS sg13_hv_nmos w=2u l=0.45u
xsrb1 SRB PDB VSS VSS sg13_hv_nmos w=1u l=4.7u
xoffb XB LAND VDDH VDDH sg13_hv_pmos w=0.5u l=0.4u
xdmb PB LAND PB VDDH sg13_hv_pmos w=4u l=0.4u

* Hold the landing after the clamp release
* OUT's rise at the release pushes charge into PO through the output source's gate-drain
* capacitance, which the landing units absorb. A tenth of a unit charges 0.3 pF to the first
* inverter's threshold, which ends the landing 0.55 to 0.85 us after the release.
xhsrc HOLD PB VDDH VDDH sg13_hv_pmos w=1u l=2u
xhcap HOLD VSS cap_cmim w=14u l=14u
xhrst HOLD CLH VSS VSS sg13_hv_nmos w=0.5u l=0.45u
* Long first inverter for a low crossing current on the slow ramp
xh1p HOLD_B HOLD VDDH VDDH sg13_hv_pmos w=0.3u l=2u
xh1n HOLD_B HOLD VSS VSS sg13_hv_nmos w=0.3u l=2u
* Latch HOLD high once tripped, for a clean edge and a single awake state
xhlat HOLD HOLD_B VDDH VDDH sg13_hv_pmos w=0.3u l=0.4u
xh2p LAND_B HOLD_B VDDH VDDH sg13_hv_pmos w=0.6u l=0.4u
xh2n LAND_B HOLD_B VSS VSS sg13_hv_nmos w=0.3u l=0.45u
* LAND falls one stage after LAND_B rises, so the sinks stop only once their units are cut off
xh3p LAND LAND_B VDDH VDDH sg13_hv_pmos w=0.6u l=0.4u
xh3n LAND LAND_B VSS VSS sg13_hv_nmos w=0.3u l=0.45u

* Power-down pull-ups and pull-down
xpupod POD PDB VDDH VDDH sg13_hv_pmos w=0.5u l=0.5u
xpua PA PDB VDDH VDDH sg13_hv_pmos w=0.5u l=0.5u
xpdnpa NPA PD VSS VSS sg13_hv_nmos w=0.5u l=0.45u

.ends divtap_hv_bias
