.subckt thermo_analog VDDA VSS EN CLK INT_RST DV5 DV4 DV3 DV2 DV1 DV0 VB1 VB0 COMP EN2

* BIAS AND FRONT END
Xbias VDDA VSS EN IREF IBIAS VCM EN2 IBIAS2 bias
Xfrontend VDDA VSS EN IREF VEH VEL VBE frontend

* PHASES
Xphasegen VDDA VSS EN CLK P1 P1B P1E P1EB P2 P2B P2E P2EB STROBE phasegen

* MODULATOR
Xsampler VDDA VSS VEH VEL VBE VG P1 P2 DV5 DV4 DV3 DV2 DV1 DV0 VB1 VB0 sampler
Xota VDDA VSS EN VCM VG OUT IBIAS ota
Xintegrator VDDA VSS VG OUT P1E P1EB P2E P2EB INT_RST integrator
Xintegrator2 VDDA VSS EN2 OUT OUT2 VCM P1 P1E P2 P2E INT_RST IBIAS2 P1EB P2EB integrator2
Xcomparator VDDA VSS EN OUT VCM STROBE COMP OUT2 VCM EN2 comparator

* WIRE LOADS
* VG runs from the capacitor array to the OTA input, VEH/VEL/VBE from the pnp array to the array
Cvg VG VSS 20f
* TOP over the sampler's 42 units, about 150 um of metal3, kept here so that the sampler's LVS sees devices only
Ctop VG VSS 15f
Cveh VEH VSS 15f
Cvel VEL VSS 15f
Cvbe VBE VSS 10f
Cvcm VCM VSS 15f
Cout OUT VSS 10f
* OUT2 runs from the second integrator to the comparator
Cout2 OUT2 VSS 10f
.ends thermo_analog
