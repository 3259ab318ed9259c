* divtap_hv control shifter
.subckt divtap_hv_ctrl IN PD PDB VDDH VSS

* Ratioed input stage
* The load's gate is at VSS, so NODE rests at VDDH whenever the NMOS is off or VDD is absent.
* 0.3u/25u draws about 1 uA while active, and the pull-down at W/L 2 holds NODE within 10 mV of VSS
* against it at ss with VDD 1.08 V, also with VDDH at 3.63 V.
xload NODE VSS VDDH VDDH sg13_hv_pmos w=0.3u l=25u
xpull NODE IN VSS VSS sg13_hv_nmos w=1u l=0.45u

* Sense NODE
* Minimum devices keep NODE's capacitance low. The NMOS is the stronger, so the threshold sits
* below mid-supply and NODE's slow rise crosses it early.
xs1p SENSE NODE VDDH VDDH sg13_hv_pmos w=0.3u l=0.4u
xs1n SENSE NODE VSS VSS sg13_hv_nmos w=0.3u l=0.45u

* Drive PD and PDB, about 0.3 pF each
xpdp PD SENSE VDDH VDDH sg13_hv_pmos w=4u l=0.4u
xpdn PD SENSE VSS VSS sg13_hv_nmos w=2u l=0.45u
xpdbp PDB PD VDDH VDDH sg13_hv_pmos w=4u l=0.4u
xpdbn PDB PD VSS VSS sg13_hv_nmos w=2u l=0.45u

.ends divtap_hv_ctrl
