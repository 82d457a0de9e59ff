* msense_channel's surroundings: the rail, the sense resistor, the references and the static pins.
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
bsel sel_500k 0 v={sel}*v(vdd)
