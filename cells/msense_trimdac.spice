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

* Fixed part and LSB. Code 8 gives 1.004 of iin, which puts the untrimmed corner spread in the
* middle of the untrimmed rows' +-12% (slow -10.1%, fast +11.2%). At 27 C and 3.3 V the slow
* corner needs 1.112 of the code-8 current and the fast corner 0.90, so the top code must reach
* 1.112 plus three sigma of mismatch. It covers about 2.3%, three sigma only at the 0.7% sigma
* that the servo is meant to reach, not at today's 1.56%. An LSB of 0.019 of iin gives 0.852 to 1.137
* (-15% to +13.3% of code 8), with half an LSB of 0.85% at the slow corner's codes and 1.05% at
* the fast corner's.
* fixed part, 0.852 of iin (42.6 um)
xfix nfix ngate vss vss sg13_hv_nmos w=40u l=16u ng=8
xfixodd nfix ngate vss vss sg13_hv_nmos w=2.68u l=16u
xfixcas iservo ncasgate nfix vss sg13_hv_nmos w=42.68u l=1u ng=9

* binary bits, 0.019 of iin at the LSB (0.95 um); narrow fingers are drawn wider for the same current
xbit0 nb0 ngate vss vss sg13_hv_nmos w=1.08u l=16u
xbit0cas sb0 ncasgate nb0 vss sg13_hv_nmos w=1.08u l=1u
xbit0sw iservo trim0 sb0 vss sg13_hv_nmos w=2u l=0.5u
xbit1 nb1 ngate vss vss sg13_hv_nmos w=2.02u l=16u
xbit1cas sb1 ncasgate nb1 vss sg13_hv_nmos w=2.02u l=1u
xbit1sw iservo trim1 sb1 vss sg13_hv_nmos w=2u l=0.5u
xbit2 nb2 ngate vss vss sg13_hv_nmos w=3.86u l=16u
xbit2cas sb2 ncasgate nb2 vss sg13_hv_nmos w=3.86u l=1u
xbit2sw iservo trim2 sb2 vss sg13_hv_nmos w=4u l=0.5u
xbit3 nb3 ngate vss vss sg13_hv_nmos w=7.72u l=16u ng=2
xbit3cas sb3 ncasgate nb3 vss sg13_hv_nmos w=7.72u l=1u ng=2
xbit3sw iservo trim3 sb3 vss sg13_hv_nmos w=8u l=0.5u
.ends msense_trimdac
