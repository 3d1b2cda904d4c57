# ============================================================================
# kerint_lef.tcl  LEF abstract of the kerint macro
# ============================================================================
# make macro runs it from the project's root in Magic with the kit's magicrc
# and no display, after layout/kerint.tcl, as
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/kerint_lef.tcl
# It reads build/gds/kerint.gds and writes build/lef/kerint.lef: the macro's
# size, CLASS BLOCK, each port a pin on its own metal at the macro's edge,
# and one obstruction over the whole macro on every routing layer up to
# TopMetal2. An obstruction only where shapes lie would leave a router free
# to cross the MIM array.

set out_file build/lef/kerint.lef
file delete -force $out_file
if {[catch {
    gds readonly true
    gds read build/gds/kerint.gds
    load kerint
    # the top cell's labels are its ports, in the channel's port order
    select top cell
    edit
    set port_order {vdd vddd vss iin vref ibias t0 t1 t2 t3 t4 t5 range10 reset_on shunt_on aout}
    port makeall
    foreach name $port_order {
        port $name index [expr {[lsearch -exact $port_order $name] + 1}]
    }
    # the macro's outline, in Magic's internal 5 nm unit, is the extent of
    # the TopMetal2 vss comb, which spans the whole macro
    units internal
    select top cell
    select area metal7
    set outline [select bbox]
    select clear
    property FIXED_BBOX [join $outline " "]
    # obstruction over the whole outline on Metal1 to TopMetal2, each pin
    # excepted, which -pinonly takes from its labelled square alone
    tech unlock *
    box values {*}$outline
    foreach layer {obsm1 obsm2 obsm3 obsm4 obsm5 obsm6 obsm7} {
        paint $layer
    }
    file mkdir [file dirname $out_file]
    lef write $out_file -hide -pinonly
} problem]} {
    file delete -force $out_file
    puts stderr "kerint_lef: $problem"
    exit 1
}
puts "kerint_lef: wrote $out_file"
quit -noprompt
