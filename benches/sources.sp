* msense_channel's surroundings: the rail, the sense resistor, the references and the pins.
* The deck adds vdd, the rail ("vrail" into node rail) and the load current ("iload" from inn to 0).

.param sel=0 code=8
.param bit3={floor(code/8)} bit2={floor(code/4)-2*floor(code/8)}
.param bit1={floor(code/2)-2*floor(code/4)} bit0={code-2*floor(code/2)}

* rail with its own resistance, sense resistor with inp on the rail side
rrail rail inp 1m
rsense inp inn 10m

* references through source impedances
iiref 0 iref dc 10u
riref iref 0 100Meg
ciref iref 0 0.5p
vvref vrefsrc 0 dc 0.3
rvref vrefsrc vref 10k

* static pins, tied to vss or to the vdd net so they follow a supply ramp
btrim3 trim3 0 v={bit3}*v(vdd)
btrim2 trim2 0 v={bit2}*v(vdd)
btrim1 trim1 0 v={bit1}*v(vdd)
btrim0 trim0 0 v={bit0}*v(vdd)

* range pin from a driver on the vdd net
* 2 kohm is about the pull-up of the kit's sg13g2_LevelUp (4.5 ns from 10 to 90% into 1 pF at
* typical). sel_500k is inverted from tselon to tseloff, which lie beyond every run unless a deck
* moves them.
.param tselon=1 tseloff=2
vseltoggle seltoggle 0 pwl(0 0 {tselon} 0 {tselon+1n} 1 {tseloff} 1 {tseloff+1n} 0)
bsel seldrive 0 v=abs({sel}-v(seltoggle))*v(vdd)
rsel seldrive sel_500k 2k
