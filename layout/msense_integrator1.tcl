# msense_integrator1 drawn from the kit's device generators, in rows joined by straight runs

set out [lindex $argv end]
if {![string match *.gds $out]} { set out build/layout/msense_integrator1.gds }

drc off
snap internal
load msense_integrator1
box 0 0 0 0

set grid 0.005
proc snap {value} { return [expr {round($value / $::grid) * $::grid}] }

# geometry, um
set stub 0.3
set track 0.3
set trackpitch 0.8
set devicegap 3.0
set channelmargin 1.2

proc rect {layer x1 y1 x2 y2} {
	box [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
	paint $layer
}

proc square {layer x y {size 0.4}} {
	set half [expr {$size / 2.0}]
	rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# vias from metal first to metal last, one 0.4 um square each
proc stack {x y first last} {
	for {set level $first} {$level < $last} {incr level} {
		square via$level $x $y
	}
}

# devices

set devices {}

# Magic refuses to place a cell on an exact copy of itself, so each device is made at a place of
# its own and moved later.
proc generate {name kind args} {
	box 0 [expr {-2000 - 200 * [llength $::devices]}]um 0 [expr {-2000 - 200 * [llength $::devices]}]um
	magic::gencell sg13g2::$kind $name {*}$args
	select cell $name
	lassign [box values] x1 y1 x2 y2
	dict set ::device $name [dict create kind $kind x1 $x1 y1 $y1 x2 $x2 y2 $y2 pins {}]
	lappend ::devices $name
}

proc pin {name net x y side} {
	dict with ::device $name {
		lappend pins [list $net $x $y $side]
	}
}

# A MOS transistor with its guard ring: gates joined on Metal1 at both ends, drains joined by a
# Metal2 bar below the ring, sources joined by a Metal3 bar across the middle. Drain is on the
# left of every finger pair, as the generator draws it.
# Both gate contacts are drawn because without the bottom one the generator puts the ring's tap
# 0.25 um from the gate, under the 0.4 um that pSD needs there (pSD.i1, pSD.j1). The gate vias
# are left out because their Metal2 bar sits 0.15 um from the source and drain strips (M2.b).
proc mos {name kind nf wf l drain gate source bulk} {
	generate $name $kind w $wf l $l nf $nf guard 1 conn_gates 1 topc 1 botc 1 viagate 0
	set pitch [expr {$l + 0.38}]
	set contacts {}
	for {set k 0} {$k <= $nf} {incr k} { lappend contacts [expr {($k - $nf / 2.0) * $pitch}] }
	set last [lindex $contacts end]
	set bottom [expr {-$wf / 2.0}]
	set top [expr {$wf / 2.0}]
	set ring [expr {$wf / 2.0 + 0.67}]
	dict set ::device $name shapes [list $contacts $bottom $top $ring]
	dict set ::device $name terminals [list $drain $gate $source $bulk]

	pin $name $gate [expr {($nf == 1) ? 0.0 : ([lindex $contacts 0] + $pitch / 2.0)}] [expr {$ring + 0.5}] up
	pin $name $source [lindex $contacts [expr {$nf % 2 ? $nf : $nf - 1}]] [expr {($bottom + $top) / 2.0}] down
	pin $name $drain [expr {$last + 0.51 + 0.8}] [expr {-$ring - 0.6}] down
	pin $name $bulk [expr {-$last - 0.51}] [expr {($bottom + $top) / 2.0}] down
}

proc mos_wires {name cx cy} {
	lassign [dict get $::device $name shapes] contacts bottom top ring
	lassign [dict get $::device $name pins] gatepin sourcepin drainpin bulkpin
	set nf [expr {[llength $contacts] - 1}]
	set ydrain [expr {$cy - $ring - 0.6}]
	set ymid [expr {$cy + ($bottom + $top) / 2.0}]

	# gate: a via on the top contact bar, then a Metal2 riser over the ring to its stack
	set xg [expr {$cx + [lindex $gatepin 1]}]
	set yg [expr {$cy + [lindex $gatepin 2]}]
	set ybar [expr {$cy + $top + 0.22}]
	rect m1 [expr {$xg - 0.15}] [expr {$ybar - 0.105}] [expr {$xg + 0.15}] [expr {$ybar + 0.105}]
	rect m2 [expr {$xg - 0.145}] [expr {$ybar - 0.1}] [expr {$xg + 0.145}] $yg
	rect via1 [expr {$xg - 0.1}] [expr {$ybar - 0.1}] [expr {$xg + 0.1}] [expr {$ybar + 0.1}]
	stack $xg $yg 2 4

	# drains: strips run down past the ring into one bar; sources get a Metal3 bar
	set drains {}
	set sources {}
	set via [expr {min(0.6, $top - $bottom - 0.1)}]
	for {set k 0} {$k <= $nf} {incr k} {
		set x [expr {$cx + [lindex $contacts $k]}]
		if {$k % 2 == 0} {
			rect m2 [expr {$x - 0.1}] [expr {$ydrain - 0.15}] [expr {$x + 0.1}] [expr {$cy + $bottom + 0.1}]
			lappend drains $x
		} else {
			rect via2 [expr {$x - 0.1}] [expr {$ymid - $via / 2.0}] [expr {$x + 0.1}] [expr {$ymid + $via / 2.0}]
			# a narrow source's own strip is under the Metal2 area rule (M2.d), so it grows downwards
			if {$top - $bottom < 0.8} {
				rect m2 [expr {$x - 0.1}] [expr {$ymid - 0.6}] [expr {$x + 0.1}] [expr {$ymid + 0.15}]
			}
			lappend sources $x
		}
	}
	set xd [expr {$cx + [lindex $drainpin 1]}]
	rect m2 [expr {[lindex $drains 0] - 0.1}] [expr {$ydrain - 0.15}] [expr {$xd + 0.2}] [expr {$ydrain + 0.15}]
	stack $xd $ydrain 2 4
	rect m3 [expr {[lindex $sources 0] - 0.2}] [expr {$ymid - 0.2}] [expr {[lindex $sources end] + 0.2}] [expr {$ymid + 0.2}]
	stack [expr {$cx + [lindex $sourcepin 1]}] $ymid 3 4

	# bulk: a stack on the left side of the ring
	set xb [expr {$cx + [lindex $bulkpin 1]}]
	rect via1 [expr {$xb - 0.13}] [expr {$ymid - 0.3}] [expr {$xb + 0.13}] [expr {$ymid + 0.3}]
	stack $xb $ymid 2 4
}

# rppd or rhigh with its guard ring on vss, straight or folded: segments side by side at the
# generator's rhigh pitch (w + 0.48 um), joined in series by Metal1 at alternate ends
proc resistor {name kind w l top bottom bulk {segments 1}} {
	generate $name $kind w $w l $l nx $segments bar 0
	set pitch [expr {$w + 0.48}]
	set first [expr {-($segments - 1) * $pitch / 2.0}]
	set head [expr {$l / 2.0 + 0.24}]
	dict set ::device $name shapes [list $segments $pitch $head]
	pin $name $top $first $head up
	if {$segments % 2} {
		pin $name $bottom [expr {-$first}] [expr {-$head}] down
	} else {
		pin $name $bottom [expr {-$first}] $head up
	}
	pin $name $bulk [expr {$first - $w / 2.0 - 0.56}] 0.0 down
}

proc resistor_wires {name cx cy} {
	lassign [dict get $::device $name shapes] segments pitch head
	lassign [dict get $::device $name pins] toppin bottompin bulkpin
	foreach p [list $toppin $bottompin] {
		stack [expr {$cx + [lindex $p 1]}] [expr {$cy + [lindex $p 2]}] 2 4
	}
	set x [expr {$cx + [lindex $toppin 1]}]
	for {set k 0} {$k < $segments - 1} {incr k} {
		set y [expr {$cy + ($k % 2 ? $head : -$head)}]
		rect m1 $x [expr {$y - 0.145}] [expr {$x + $pitch}] [expr {$y + 0.145}]
		set x [expr {$x + $pitch}]
	}
	set xb [expr {$cx + [lindex $bulkpin 1]}]
	rect via1 [expr {$xb - 0.13}] [expr {$cy - 0.3}] [expr {$xb + 0.13}] [expr {$cy + 0.3}]
	stack $xb $cy 2 4
}

# cap_cmim: the bottom plate (Metal5) leaves by a tab on the left, the top plate (TopMetal1)
# by a strap on the right that drops through TopVia1 to a Metal5 island
proc cap {name size top bottom} {
	generate $name cap_cmim w $size l $size
	set half [expr {$size / 2.0}]
	pin $name $top [expr {$half + 1.92}] 0.0 up
	pin $name $bottom [expr {-$half - 1.3}] 0.0 down
}

proc cap_wires {name cx cy} {
	lassign [dict get $::device $name pins] toppin bottompin
	set xt [expr {$cx + [lindex $toppin 1]}]
	set xb [expr {$cx + [lindex $bottompin 1]}]
	set half [expr {$xt - $cx - 1.92}]
	rect m6 [expr {$cx + $half - 1.0}] [expr {$cy - 1.32}] [expr {$xt + 1.32}] [expr {$cy + 1.32}]
	square via5 $xt $cy 1.0
	square via4 $xt $cy
	rect m5 [expr {$xb - 0.2}] [expr {$cy - 0.3}] [expr {$cx - $half - 0.3}] [expr {$cy + 0.3}]
	square via4 $xb $cy
}

# netlist, as the schematic

set rows {}
proc row {args} { lappend ::rows $args }

# amplifier nMOS, bulk vss
mos nbias sg13_hv_nmos 2 20 4 ndrain nbias vss vss
mos lbias sg13_hv_nmos 2 16 8 loadbias loadbias lsource vss
mos loadp sg13_hv_nmos 4 20 8 midp loadbias sourcep vss
mos loadn sg13_hv_nmos 4 20 8 midn loadbias sourcen vss
mos drivep sg13_hv_nmos 10 10 0.5 outp midp vss vss
mos driven sg13_hv_nmos 10 10 0.5 outn midn vss vss
mos switchp sg13_hv_nmos 4 5 0.45 zerop sel_500k freep vss
mos switchn sg13_hv_nmos 4 5 0.45 zeron sel_500k freen vss
mos parkp sg13_hv_nmos 1 2 0.45 freep sel1m outp vss
mos parkn sg13_hv_nmos 1 2 0.45 freen sel1m outn vss
mos invn sg13_hv_nmos 1 1 0.45 sel1m sel_500k vss vss
mos cmtail sg13_hv_nmos 4 20 4 cmtail nbias vss vss
mos cmsense sg13_hv_nmos 2 10 2 cmgate sense cmtail vss
mos cmref sg13_hv_nmos 2 10 2 cmdump vcm cmtail vss
mos rangen sg13_hv_nmos 1 0.5 0.45 range sel_500k vss vss
# the NMOS copy is drawn in two 10 um fingers like the CMFB inputs it copies
mos nmatch sg13_hv_nmos 2 10 2 nbias vcm ndrain vss
mos cascodesink sg13_hv_nmos 2 10 4 cascodebias nbias vss vss
row nbias nmatch lbias loadp loadn drivep driven switchp switchn parkp parkn invn cascodesink cmtail cmsense cmref rangen

# amplifier pMOS, bulk vdd; the input pair sits on its tail, common-centroid
mos bias sg13_hv_pmos 2 5 2 ibias ibias vdd vdd
mos nref sg13_hv_pmos 4 5 2 nbias ibias vdd vdd
mos lref sg13_hv_pmos 4 5 2 loadbias ibias vdd vdd
mos tail sg13_hv_pmos 5 5.6 0.7 tailmid cmgate vdd vdd
mos tailcascode sg13_hv_pmos 10 5.6 0.7 tail cascodebias tailmid vdd
foreach {part side} {1 p 2 n 3 n 4 p 5 n 6 p 7 p 8 n} {
	mos in$side$part sg13_hv_pmos 8 10 1 mid$side x$side tail tail
}
mos cmdiode sg13_hv_pmos 1 5.6 0.7 cmmid cmgate vdd vdd
mos cmcascode sg13_hv_pmos 2 5.6 0.7 cmgate cascodebias cmmid vdd
mos cmdump sg13_hv_pmos 1 5.6 0.7 cmdump cmdump vdd vdd
mos cascodediode sg13_hv_pmos 1 2 4 cascodebias cascodebias vdd vdd
mos invp sg13_hv_pmos 1 2 0.45 sel1m sel_500k vdd vdd
mos rangep sg13_hv_pmos 1 1 0.45 range sel_500k vdd vdd
row bias nref lref tail tailcascode inp1 inn2 inn3 inp4 inn5 inp6 inp7 inn8 cmdiode cmcascode cmdump cascodediode invp 2 rangep

# output sources and the resistors
mos sourcep sg13_hv_pmos 23 5 2 outp ibias vdd vdd
mos sourcen sg13_hv_pmos 23 5 2 outn ibias vdd vdd
resistor lres rppd 1 9.5 lsource vss vss 5
resistor degp rppd 1 9.5 sourcep vss vss 2
resistor degn rppd 1 9.5 sourcen vss vss 2
resistor zerop rppd 2 18 midp zerop vss
resistor zeron rppd 2 18 midn zeron vss
resistor sensep rhigh 5 73 outp sense vss 5
resistor sensen rhigh 5 73 outn sense vss 5
row sourcep sourcen lres degp degn zerop 1.5 zeron sensep sensen

# amplifier capacitors, top plate first
cap millerp 30 zerop outp
cap millern 30 zeron outn
cap halfp 30 freep outp
cap halfn 30 freen outn
cap senseccp 12.9 outp sense
cap senseccn 12.9 outn sense
row millerp millern halfp halfn senseccp senseccn

# units and switches, interdigitated in the isolation box, with a dummy at each end
# each unit's gate is the bootstrapped line of the node at its far end
proc unit {name a b} {
	set gate [dict get {vcm vcm inp vcip inn vcin outp vc1p outn vc1n ilp vc2p iln vc2n} $a]
	mos $name sg13_hv_nmos 1 5 10 $a $gate $b vcm
}
set isolated {}
foreach {name a b} {
	dummy1 vcm vcm  ilp1 ilp xn  inp1 inp xp  inn1 inn xn  inn2 inn xn  inp2 inp xp
	inp3 inp xp  inn3 inn xn  inn4 inn xn  inp4 inp xp  iln1 iln xp  dampp outp xn  dummy2 vcm vcm
	dummy3 vcm vcm  iln2 iln xp  inn5 inn xn  inp5 inp xp  inp6 inp xp  inn6 inn xn
	inn7 inn xn  inp7 inp xp  inp8 inp xp  inn8 inn xn  ilp2 ilp xn  dampn outn xp  dummy4 vcm vcm
} {
	unit u$name $a $b
	lappend isolated u$name
}
mos serp sg13_hv_nmos 8 5 0.45 freecp sel_500k xp vcm
mos tiep sg13_hv_nmos 1 1 0.45 freecp range outn vcm
mos ser2p sg13_hv_nmos 2 5 0.45 free2p sel_500k xp vcm
mos tie2p sg13_hv_nmos 1 1 0.45 free2p range v3p vcm
mos sern sg13_hv_nmos 8 5 0.45 freecn sel_500k xn vcm
mos tien sg13_hv_nmos 1 1 0.45 freecn range outp vcm
mos ser2n sg13_hv_nmos 2 5 0.45 free2n sel_500k xn vcm
mos tie2n sg13_hv_nmos 1 1 0.45 free2n range v3n vcm

# gate-oxide cross capacitors from the opposite line, body on vcm like the units
mos incp sg13_hv_nmos 8 5 5 xp vcin xp vcm
mos dampcp sg13_hv_nmos 1 5 5 xn vc1n xn vcm
mos ilcp sg13_hv_nmos 2 5 5 xn vc2n xn vcm
mos incn sg13_hv_nmos 8 5 5 xn vcip xn vcm
mos dampcn sg13_hv_nmos 1 5 5 xp vc1p xp vcm
mos ilcn sg13_hv_nmos 2 5 5 xp vc2p xp vcm
row {*}[lrange $isolated 0 12] serp tiep ser2p tie2p incp dampcp ilcp
row {*}[lrange $isolated 13 end] sern 2 tien ser2n tie2n incn dampcn ilcn

# unit compensation capacitors, Cgc/6 each
set compensation {}
foreach name $isolated {
	if {[string match udummy* $name]} continue
	lassign [dict get $device $name terminals] a gate b
	cap c$name 5.03 $a $b
	lappend compensation c$name
}
row {*}$compensation

# C2 halves, then the C1 + C2 halves as 3 x 3 arrays of 24.63 um units
cap c2p 24.415 xp v3p
cap c2n 24.415 xn v3n
cap c2p2 24.415 free2p v3p
cap c2n2 24.415 free2n v3n
row c2p c2p2 c2n2 c2n
foreach {half top bottom} {cfp xp outn cfp2 freecp outn cfn2 freecn outp cfn xn outp} {
	set units {}
	for {set k 1} {$k <= 9} {incr k} {
		cap $half$k 24.63 $top $bottom
		lappend units $half$k
	}
	row {*}$units
}

# placement: each row's devices left to right, centred on the row's line

set left 0.0
set rowinfo {}
foreach members $rows {
	set x $left
	set low 0.0
	set high 0.0
	set placed {}
	foreach name $members {
		if {[string is double $name]} {
			set x [expr {$x + $name}]
			continue
		}
		dict with device $name {
			set width [expr {$x2 - $x1}]
			set cx [snap [expr {$x + $width / 2.0}]]
			set low [expr {min($low, $y1 - ($y1 + $y2) / 2.0)}]
			set high [expr {max($high, $y2 - ($y1 + $y2) / 2.0)}]
			foreach p $pins {
				set low [expr {min($low, [lindex $p 2] - 0.6)}]
				set high [expr {max($high, [lindex $p 2] + 0.6)}]
			}
		}
		dict set device $name cx $cx
		set x [expr {$x + $width + ([string match cap_* [dict get $device $name kind]] ? 5.5 : $devicegap)}]
	}
	lappend rowinfo [list $members $low $high]
}

set rows [lmap members $rows {lsearch -all -inline -not -regexp $members {^[0-9.]+$}}]

# nets of each channel: channel k lies below row k, channel N above the last row
set channels [lrepeat [expr {[llength $rows] + 1}] {}]
set index 0
foreach members $rows {
	foreach name $members {
		foreach p [dict get $device $name pins] {
			lassign $p net px py side
			set k [expr {$side eq "up" ? $index + 1 : $index}]
			set nets [lindex $channels $k]
			if {$net ni $nets} { lappend nets $net }
			lset channels $k $nets
		}
	}
	incr index
}

# rows and channels bottom to top. cmgate, the CMFB amplifier's output, is a pole of the
# common-mode loop, so its tracks take the bottom of each channel, with one neighbour only, and its
# spine stands just right of the rows that it joins rather than beside the nets that run the
# cell's width. Note that moving a device reorders the extracted netlist, and with it the
# seeded mismatch draws of every bench.
set localnets {cmgate}
set y 0.0
set trackat [dict create]
set rowline {}
for {set k 0} {$k <= [llength $rows]} {incr k} {
	set nets [lsort [lindex $channels $k]]
	set nets [concat [lmap net $nets {expr {$net in $localnets ? $net : [continue]}}] \
		[lmap net $nets {expr {$net in $localnets ? [continue] : $net}}]]
	set y [expr {$y + $channelmargin}]
	foreach net $nets {
		dict set trackat $k $net [snap $y]
		set y [expr {$y + $trackpitch}]
	}
	set y [expr {$y + $channelmargin}]
	if {$k < [llength $rows]} {
		lassign [lindex $rowinfo $k] members low high
		set line [snap [expr {$y - $low}]]
		lappend rowline $line
		set y [expr {$line + $high}]
	}
}
set top $y

# move every device to its place, then draw its own wiring
set index 0
foreach members $rows {
	set line [lindex $rowline $index]
	foreach name $members {
		dict with device $name {
			set dx [snap [expr {$cx - ($x1 + $x2) / 2.0}]]
			set dy [snap [expr {$line - ($y1 + $y2) / 2.0}]]
		}
		select cell $name
		if {$dx > 0} { move e ${dx}um } elseif {$dx < 0} { move w [expr {-$dx}]um }
		if {$dy > 0} { move n ${dy}um } elseif {$dy < 0} { move s [expr {-$dy}]um }
		select clear
		set cx [dict get $device $name cx]
		switch -glob [dict get $device $name kind] {
			sg13_* { mos_wires $name $cx $line }
			cap_* { cap_wires $name $cx $line }
			default { resistor_wires $name $cx $line }
		}
	}
	incr index
}

# Each pin ends in a via stack, and a Metal4 stub runs straight from it to its net's Metal3 track
# in the channel above or below the row. Stubs of two nets that would touch stop the run.
set right 0.0
set stubs {}
set index 0
foreach members $rows {
	set line [lindex $rowline $index]
	foreach name $members {
		set cx [dict get $device $name cx]
		foreach p [dict get $device $name pins] {
			lassign $p net px py side
			set x [snap [expr {$cx + $px}]]
			set y [snap [expr {$line + $py}]]
			set k [expr {$side eq "up" ? $index + 1 : $index}]
			set ytrack [dict get $trackat $k $net]
			foreach other $stubs {
				lassign $other ox oy1 oy2 onet
				if {$onet ne $net && abs($ox - $x) < 0.7 && min($y, $ytrack) < $oy2 + 0.6 && max($y, $ytrack) > $oy1 - 0.6} {
					puts "stub clash: $name $net at $x, $onet at $ox"
				}
			}
			lappend stubs [list $x [expr {min($y, $ytrack)}] [expr {max($y, $ytrack)}] $net]
			rect m4 [expr {$x - $stub / 2.0}] [expr {min($y, $ytrack)}] [expr {$x + $stub / 2.0}] [expr {max($y, $ytrack)}]
			square m4 $x $y
			square via3 $x $ytrack
			dict lappend reach $k,$net $x
			set right [expr {max($right, $x)}]
		}
	}
	incr index
}

# tracks out to the spines, one spine a net
set allnets [lsort -unique [concat {*}$channels]]
set spine [dict create]
set x [expr {$right + 3.0}]
foreach net $allnets {
	if {$net in $localnets} continue
	dict set spine $net [snap $x]
	set x [expr {$x + 1.0}]
}

# local spines, past the last device of every row that they cross
set x 0.0
foreach net $localnets {
	set ks [lsort -integer [lmap k [dict keys $trackat] {
		if {![dict exists $trackat $k $net]} continue
		set k
	}]]
	set edge 0.0
	for {set k [expr {max(0, [lindex $ks 0] - 1)}]} {$k <= min([lindex $ks end], [llength $rows] - 1)} {incr k} {
		foreach name [lindex $rows $k] {
			dict with device $name {
				set edge [expr {max($edge, $cx + ($x2 - $x1) / 2.0)}]
				foreach p $pins { set edge [expr {max($edge, $cx + [lindex $p 1])}] }
			}
		}
	}
	set x [expr {max($x + 1.0, $edge + 3.0)}]
	dict set spine $net [snap $x]
}
foreach k [dict keys $trackat] {
	dict for {net ytrack} [dict get $trackat $k] {
		set xs [dict get $reach $k,$net]
		set xspine [dict get $spine $net]
		rect m3 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$ytrack - $track / 2.0}] [expr {$xspine + 0.2}] [expr {$ytrack + $track / 2.0}]
		square via3 $xspine $ytrack
		dict lappend spans $net $ytrack
	}
}

# isolation box: deep n-well on vdd around the two unit rows, tied on its right side
set boxrows [lsearch -all -glob $rows {udummy1 *}]
set first [lindex $boxrows 0]
set low [lindex $rowinfo $first 1]
set high [lindex $rowinfo [expr {$first + 1}] 2]
set xlow 1e9
set xhigh -1e9
foreach k [list $first [expr {$first + 1}]] {
	foreach name [lindex $rows $k] {
		dict with device $name {
			set xlow [expr {min($xlow, $cx - ($x2 - $x1) / 2.0)}]
			set xhigh [expr {max($xhigh, $cx + ($x2 - $x1) / 2.0 + 1.5)}]
		}
	}
}
set ylow [expr {[lindex $rowline $first] + $low}]
set yhigh [expr {[lindex $rowline [expr {$first + 1}]] + $high}]
set boxleft [snap [expr {$xlow - 3.0}]]
set boxbottom [snap [expr {$ylow - 1.0}]]
set boxright [snap [expr {$xhigh + 3.0}]]
set boxtop [snap [expr {$yhigh + 1.0}]]
box ${boxleft}um ${boxbottom}um ${boxright}um ${boxtop}um
sg13g2::hvdeep_nwell_draw

# The ring's tap is 0.31 um wide, and the 0.27 um that Magic grows ThickGateOx around it gives
# 0.85 um on at least one side (TGO.f), so the tap is drawn 0.33 um wide, with its n-well
# widened to keep 0.62 um round it (NW.e1).
set ringleft [expr {$boxleft - 0.03}]
set ringbottom [expr {$boxbottom - 0.03}]
set ringright [expr {$boxright + 0.03}]
set ringtop [expr {$boxtop + 0.03}]
foreach {layer half} {nwell 0.785 hvnsd 0.165} {
	rect $layer [expr {$ringleft - $half}] [expr {$ringbottom - $half}] [expr {$ringright + $half}] [expr {$ringbottom + $half}]
	rect $layer [expr {$ringleft - $half}] [expr {$ringtop - $half}] [expr {$ringright + $half}] [expr {$ringtop + $half}]
	rect $layer [expr {$ringleft - $half}] [expr {$ringbottom - $half}] [expr {$ringleft + $half}] [expr {$ringtop + $half}]
	rect $layer [expr {$ringright - $half}] [expr {$ringbottom - $half}] [expr {$ringright + $half}] [expr {$ringtop + $half}]
}

# The ring is tied to vdd at its right side on the first unit row's line, where no Metal3 runs.
set xring $boxright
set yring [lindex $rowline $first]
rect via1 [expr {$xring - 0.13}] [expr {$yring - 0.3}] [expr {$xring + 0.13}] [expr {$yring + 0.3}]
stack $xring $yring 2 3
set xspine [dict get $spine vdd]
rect m3 [expr {$xring - 0.2}] [expr {$yring - 0.15}] [expr {$xspine + 0.2}] [expr {$yring + 0.15}]
square via3 $xspine $yring
dict lappend spans vdd $yring

# spines
foreach net $allnets {
	set ys [dict get $spans $net]
	set xspine [dict get $spine $net]
	rect m4 [expr {$xspine - 0.2}] [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] [expr {$xspine + 0.2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
}

# ports, labelled on their spines
set ports {inp inn ilp iln v3p v3n outp outn vcip vcin vc1p vc1n vc2p vc2n vcm ibias sel_500k vdd vss}
foreach net $ports {
	set xspine [dict get $spine $net]
	set ys [dict get $spans $net]
	box [snap [expr {$xspine - 0.2}]]um [snap [expr {[tcl::mathfunc::min {*}$ys]}]]um [snap [expr {$xspine + 0.2}]]um [snap [expr {[tcl::mathfunc::min {*}$ys] + 0.4}]]um
	label $net c metal4
	select area label
	port make
	select clear
}

select top cell
puts "msense_integrator1: [llength $devices] devices, [llength $allnets] nets, [box width] x [box height] um"
file mkdir [file dirname $out]
gds write $out
quit -noprompt
