set here [file dirname [file normalize [info script]]]
source $here/common.tcl
source $here/mos.tcl
source $here/passives.tcl
source $here/rows.tcl
source $here/ring.tcl
source [file join $here .. build layout sizes.tcl]

set lmin 0.13
set ports {vdd vss vbias avg trig code_0 code_1 code_2 code_3 code_4 ic_0 ic_1 ic_2 cc_0 cc_1 cc_2}
set probes {n_0 vr vg vf}

proc inverter {name input output wp wn} {
    global lmin
    return [list [list pmos ${name}P $wp $lmin 1 [list s vdd g $input d $output]] \
                 [list nmos ${name}N $wn $lmin 1 [list d $output g $input s vss]]]
}

# input inverters
set inverters [list [inverter MTRIG trig trigb $sizes(trig_buffer.wp) $sizes(trig_buffer.wn)]]
foreach {prefix input output count} {MCODE code codeb 5 MCC cc ccb 3 MIC ic icb 3} {
    for {set bit 0} {$bit < $count} {incr bit} {
        lappend inverters [inverter $prefix$bit ${input}_$bit ${output}_$bit $sizes(logic.wp) $sizes(logic.wn)]
    }
}
set logic_nmos {}
set logic_pmos {}
foreach pair $inverters {
    lappend logic_pmos [lindex $pair 0]
    lappend logic_nmos [lindex $pair 1]
}
# ring core, drawn as one block so that its nodes stay short
set ring_row [list [list ring RING {vr vr vss vss vdd vdd trig trig trigb trigb \
    icb_0 icb_0 icb_1 icb_1 icb_2 icb_2 n_0 n_0}]]

# parking and dump loads
set vr_row [list [list pmos MPS $sizes(parking.w_switch) $lmin 1 {s vr g trig d pk}]]
lappend logic_nmos [list nmos MPN $sizes(parking.wn) $sizes(parking.ln) 1 {d pk g pk s vss}] \
    [list nmos MDN $sizes(dump.wn) $sizes(dump.ln) $sizes(dump.ng) {s vss g dump d dump}]

# bank switches
set pmos_row {}
foreach group $bank_groups {
    lassign $group bit units w_switch
    lappend pmos_row [list pmos MBS$bit $w_switch $lmin 1 [list s x_$bit g ccb_$bit d avg]]
}

# dac: the units of every group are spread evenly through the array, so that a gradient
# moves each group's current by the same fraction
set order {}
foreach group $dac_groups {
    lassign $group tag units w_switch fingers
    for {set unit 0} {$unit < $units} {incr unit} {
        lappend order [list [expr {($unit + 0.5) / $units}] $tag $unit]
    }
}
set per_row [expr {int(ceil([llength $order] / double($dac_rows)))}]
set dac_row_lists {}
set row {}
foreach entry [lsort -real -index 0 $order] {
    lassign $entry position tag unit
    set drain [expr {$tag eq "base" ? "vr" : "dac_$tag"}]
    lappend row [list pmos MU${tag}_$unit $sizes(dac.w_unit) $sizes(dac.l_unit) 1 [list s vdd g vg d $drain]]
    if {[llength $row] == $per_row} {
        lappend dac_row_lists $row
        set row {}
    }
}
if {[llength $row]} {lappend dac_row_lists $row}

# a dummy unit at each end of every dac row, so that no counted unit lies at a row end
set dummy [list $sizes(dac.w_unit) $sizes(dac.l_unit) 1 {s vdd g vdd d vdd}]
set index 0
set dac_row_lists [lmap row $dac_row_lists {
    incr index
    list [list pmos MDUMMY${index}_left {*}$dummy] {*}$row [list pmos MDUMMY${index}_right {*}$dummy]
}]

# steering pairs, side by side with their dac_<tag> strips next to each other; an odd
# finger count puts vr on the source strip of MSW, which LVS accepts since it permutes
# source and drain
set switches {}
foreach group $dac_groups {
    lassign $group tag units w_switch fingers
    if {$tag eq "base"} continue
    if {$fingers % 2} {
        set steer [list s vr g codeb_$tag d dac_$tag]
    } else {
        set steer [list s dac_$tag g codeb_$tag d vr]
    }
    lappend switches [list pmos MSW$tag $w_switch $sizes(dac.l_switch) $fingers $steer] \
        [list pmos MSD$tag $w_switch $sizes(dac.l_switch) $fingers [list s dac_$tag g code_$tag d dump]]
}

# bias filter: pmos gate capacitors from vf to vdd and the two rppd sections; both
# resistors have their vf end on top, beside the capacitors' gates
set capacitors {}
set c1_width [expr {$sizes(filter.c1_ng) * $sizes(filter.c1_w)}]
for {set unit 0} {$unit < $sizes(filter.c1_count)} {incr unit} {
    lappend capacitors [list pmos MCF$unit $c1_width $sizes(filter.c1_l) $sizes(filter.c1_ng) {s vdd g vf d vdd}]
}
set resistors [list [list rppd RF1 $sizes(filter.r1_w) $sizes(filter.r1_l) {plus vf minus vbias}] \
    [list rppd RF2 $sizes(filter.r2_w) $sizes(filter.r2_l) {plus vf minus vg}]]

# coupling bank above the ring, then decoupling
set passive_row {}
foreach group $bank_groups {
    lassign $group bit units w_switch
    for {set unit 0} {$unit < $units} {incr unit} {
        lappend passive_row [list cap CB${bit}_$unit $sizes(bank.c_unit_side) [list top x_$bit bottom n_0]]
    }
}
lappend passive_row [list cap CD $sizes(decap.c_side) {top vr bottom vss}]

# the ring sits right under the coupling bank, because every um of wire on n_0 slows it
set rows [list [list nmos vss $logic_nmos] [list pmos vdd $logic_pmos]]
foreach row $dac_row_lists {
    lappend rows [list pmos vdd $row]
}
set switch_row [llength $rows]
lappend rows [list pmos vdd $switches] [list pmos vr $vr_row] [list pmos vdd $pmos_row] \
    [list block - $ring_row] [list passive - $passive_row]

# draw
drc off
snap internal
cellname rename (UNNAMED) osc_cell
set rows::wide_nets {vdd vss vr}

# the filter capacitors fill the switch row, right above the dac, and rows of their own above it
set rows [rows::pour osc_cell $rows $switch_row $capacitors $resistors]
lassign [rows::build osc_cell $rows] tracks bounds
rows::label_nets $tracks [concat $ports $probes]
select top cell
gds write [file join $here .. build gds osc_cell.raw.gds]
