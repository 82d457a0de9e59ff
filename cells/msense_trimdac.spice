* msense_trimdac: 4-bit binary trim of the servo current
* iservo is sunk by this block from the servo's iservo pin.
.subckt msense_trimdac iin trim3 trim2 trim1 trim0 iservo vdd vss

* input diode
* iin lands on the cascode gate line and drops 0.25 V across rpcas, which sets the mirror's Vsd
xrpcas pgate iin vss rhigh w=1u l=17u
* W/L 0.5 at 10 uA, strong inversion. This pair and the NMOS reference below move iservo, and so
* the edge, one for one with their mismatch, hence L of 32 um here and 16 um below.
xpin pcasin pgate vdd vdd sg13_hv_pmos w=16u l=32u ng=4
xpincas pgate iin pcasin vdd sg13_hv_pmos w=16u l=1u ng=2

* copy into the NMOS reference
xpcopy pcascopy pgate vdd vdd sg13_hv_pmos w=16u l=32u ng=4
xpcopycas ncasgate iin pcascopy vdd sg13_hv_pmos w=16u l=1u ng=2
xrncas ncasgate ngate vss rhigh w=1u l=17u
* reference of 50 um at 5 um a finger; every branch below uses the same L and current density
xnref nref ngate vss vss sg13_hv_nmos w=50u l=16u ng=10
xnrefcas ngate ncasgate nref vss sg13_hv_nmos w=50u l=1u ng=10

* Fixed part and LSB. Code 8 gives 1.000 of iin, which puts the untrimmed corner spread inside the
* untrimmed rows' +-12% (slow -11.0%, fast +10.4%). At 27 C and 3.3 V the slow corner needs 1.114
* of iin, so the top code must reach that plus three sigma of mismatch. An LSB of 0.0201 of iin
* (2.0% of code 8) gives 0.838 to 1.141 (-16.2% to +14.1% of code 8), 2.4% above the slow need.
* The slow need sits 0.7 LSB above code 13 on purpose. A slow part loses about 0.9% from 27 C to
* 110 C and 0.3% more at the rail's top, so it must round up to code 14 at 27 C, not down to 13.
* fixed part, 0.838 of iin (42.02 um)
xfix nfix ngate vss vss sg13_hv_nmos w=40u l=16u ng=8
xfixodd nfix ngate vss vss sg13_hv_nmos w=2.02u l=16u
xfixcas iservo ncasgate nfix vss sg13_hv_nmos w=42.02u l=1u ng=9

* binary bits, 0.0201 of iin at the LSB (1.004 um); narrow fingers are drawn wider for the same current
xbit0 nb0 ngate vss vss sg13_hv_nmos w=1.14u l=16u
xbit0cas sb0 ncasgate nb0 vss sg13_hv_nmos w=1.14u l=1u
xbit0sw iservo trim0 sb0 vss sg13_hv_nmos w=2u l=0.5u
xbit1 nb1 ngate vss vss sg13_hv_nmos w=2.14u l=16u
xbit1cas sb1 ncasgate nb1 vss sg13_hv_nmos w=2.14u l=1u
xbit1sw iservo trim1 sb1 vss sg13_hv_nmos w=2u l=0.5u
xbit2 nb2 ngate vss vss sg13_hv_nmos w=4.08u l=16u
xbit2cas sb2 ncasgate nb2 vss sg13_hv_nmos w=4.08u l=1u
xbit2sw iservo trim2 sb2 vss sg13_hv_nmos w=4u l=0.5u
xbit3 nb3 ngate vss vss sg13_hv_nmos w=8.17u l=16u ng=2
xbit3cas sb3 ncasgate nb3 vss sg13_hv_nmos w=8.17u l=1u ng=2
xbit3sw iservo trim3 sb3 vss sg13_hv_nmos w=8u l=0.5u
.ends msense_trimdac
