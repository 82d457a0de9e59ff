* msense_bias: iref mirrored into six cascoded 10 uA sinks and two 5 uA sinks
.subckt msense_bias iref ibias1 ibias2 ibias3 ibias4 ibias5 ibias6 ibias7 ibias8 vdd vss

* reference diode
* iref lands on the cascode gate line and drops 0.25 V across rcas before the diode gate, so every
* mirror device runs at the same Vds of about 0.3 V and the pin sits 0.25 V above the diode's gate
xrcas iref gate vss rhigh w=1u l=17u
* W/L 0.5 at 10 uA keeps the mirror in strong inversion. ibias6 sets the servo current and so the
* edge one for one, hence 512 um2 a device (about 0.2% sigma for the copy). Every copy has the
* reference's L, because at equal W/L an L of 8 um carries twice the current of an L of 32 um.
xref casref gate vss vss sg13_hv_nmos w=16u l=32u ng=4
* wide cascode runs near threshold so the mirror keeps its Vds margin
xrefcas gate iref casref vss sg13_hv_nmos w=16u l=1u ng=2

* output sinks, each a copy of the reference pair
xout1 cas1 gate vss vss sg13_hv_nmos w=16u l=32u ng=4
xcas1 ibias1 iref cas1 vss sg13_hv_nmos w=16u l=1u ng=2
xout2 cas2 gate vss vss sg13_hv_nmos w=16u l=32u ng=4
xcas2 ibias2 iref cas2 vss sg13_hv_nmos w=16u l=1u ng=2
xout3 cas3 gate vss vss sg13_hv_nmos w=16u l=32u ng=4
xcas3 ibias3 iref cas3 vss sg13_hv_nmos w=16u l=1u ng=2
xout4 cas4 gate vss vss sg13_hv_nmos w=16u l=32u ng=4
xcas4 ibias4 iref cas4 vss sg13_hv_nmos w=16u l=1u ng=2
xout5 cas5 gate vss vss sg13_hv_nmos w=16u l=32u ng=4
xcas5 ibias5 iref cas5 vss sg13_hv_nmos w=16u l=1u ng=2
xout6 cas6 gate vss vss sg13_hv_nmos w=16u l=32u ng=4
xcas6 ibias6 iref cas6 vss sg13_hv_nmos w=16u l=1u ng=2

* gate bootstrap sinks, one finger of the reference each, shared by two msense_gateboot cells
xout7 cas7 gate vss vss sg13_hv_nmos w=8u l=32u ng=2
xcas7 ibias7 iref cas7 vss sg13_hv_nmos w=8u l=1u
xout8 cas8 gate vss vss sg13_hv_nmos w=8u l=32u ng=2
xcas8 ibias8 iref cas8 vss sg13_hv_nmos w=8u l=1u
.ends msense_bias
