* msense_trimdac: 4-bit binary trim of the servo current
* iservo is sunk by this block from the servo's iservo pin.
.subckt msense_trimdac iin trim3 trim2 trim1 trim0 iservo vdd vss

* input diode
* iin lands on the cascode gate line and drops 0.25 V across rpcas, which sets the mirror's Vsd
xrpcas pgate iin vss rhigh w=1u l=17u
* W/L 0.5 at 10 uA, strong inversion, 64 um2 for 0.1% matching
xpin pcasin pgate vdd vdd sg13_hv_pmos w=8u l=8u ng=2
xpincas pgate iin pcasin vdd sg13_hv_pmos w=16u l=1u ng=2

* copy into the NMOS reference
xpcopy pcascopy pgate vdd vdd sg13_hv_pmos w=8u l=8u ng=2
xpcopycas ncasgate iin pcascopy vdd sg13_hv_pmos w=16u l=1u ng=2
xrncas ncasgate ngate vss rhigh w=1u l=17u
* reference of 50 um at 5 um a finger; every branch below uses the same L and current density
xnref nref ngate vss vss sg13_hv_nmos w=50u l=8u ng=10
xnrefcas ngate ncasgate nref vss sg13_hv_nmos w=50u l=1u ng=10

* fixed part, 0.856 of iin (42.8 um)
xfix nfix ngate vss vss sg13_hv_nmos w=40u l=8u ng=8
xfixodd nfix ngate vss vss sg13_hv_nmos w=2.88u l=8u
xfixcas iservo ncasgate nfix vss sg13_hv_nmos w=42.88u l=1u ng=9

* binary bits, 0.018 of iin at the LSB (0.9 um)
xbit0 nb0 ngate vss vss sg13_hv_nmos w=1.03u l=8u
xbit0cas sb0 ncasgate nb0 vss sg13_hv_nmos w=1.03u l=1u
xbit0sw iservo trim0 sb0 vss sg13_hv_nmos w=2u l=0.5u
xbit1 nb1 ngate vss vss sg13_hv_nmos w=1.92u l=8u
xbit1cas sb1 ncasgate nb1 vss sg13_hv_nmos w=1.92u l=1u
xbit1sw iservo trim1 sb1 vss sg13_hv_nmos w=2u l=0.5u
xbit2 nb2 ngate vss vss sg13_hv_nmos w=3.66u l=8u
xbit2cas sb2 ncasgate nb2 vss sg13_hv_nmos w=3.66u l=1u
xbit2sw iservo trim2 sb2 vss sg13_hv_nmos w=4u l=0.5u
xbit3 nb3 ngate vss vss sg13_hv_nmos w=7.32u l=8u ng=2
xbit3cas sb3 ncasgate nb3 vss sg13_hv_nmos w=7.32u l=1u ng=2
xbit3sw iservo trim3 sb3 vss sg13_hv_nmos w=8u l=0.5u
.ends msense_trimdac
