# Core layout: least areas and a small MIM's top plate

The first drawing of the core passed LVS at once, but the kit's DRC (`signoff run signoff/divtap_core.toml --only drc`) reported 50 Metal1 and 4 Metal4 areas under their least size (M1.d, 0.09 um2, and M4.d, 0.144 um2). A later drawing with a 20 um hold capacitor reported two TopMetal1 width errors (TM1.a, 1.64 um) inside that capacitor.

**Cause.** The kit's via stack leaves a Metal1 pad of 0.29 by 0.21 um. Where nothing else joins it, as on every gate contact and on the short source and drain strips of the 0.3 to 0.5 um devices, that pad alone is under 0.09 um2. The stack from Metal3 to Metal5 at each capacitor plate leaves a lone Metal4 pad in the same way. The cmim PCell insets its TopMetal1 from the MIM edge by an amount that grows as the capacitor shrinks (0.24 um at 40.8 um, 0.55 um at 20 um). The script placed the top-plate strap 1 um inside the MIM edge, so on the small capacitor the strap stuck out past the plate and left a 0.22 um sliver.

**Fix.** The script widens each gate contact's Metal1 to 0.3 by 0.38 um and each short strip's via landing to 0.3 by 0.3 um, pads the lone Metal4 to 0.4 by 0.4 um, and places the top-plate strap from the PCell's own TopMetal1 shape. The kit's DRC has reported no error on the drawings since.
