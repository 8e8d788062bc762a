# Symbol, schematic and xschem netlist of a cell description

source [file join $env(TARSEL_ROOT) tests common.tcl]

set scratch [file join /tmp tarsel_views_[pid]]
file delete -force $scratch
file mkdir $scratch

set diode {
    ports {D S}
    devices {{name M1 device nfet_01v8 W 0.840 L 0.150 nf 2 pins {D D G D S S B S}}}
}
set fet {
    ports {S D G B}
    pins {S {metal1 0 0 1 1}}
    devices {{name M1 device nfet_01v8 W 0.840 L 0.150 nf 2 pins {D D G G S S B B}}}
}

proc kit_ends {device} {
    global env
    set path [file join $env(PDK_ROOT) sky130A libs.tech xschem sky130_fd_pr $device.sym]
    set channel [open $path]
    set ends {}
    foreach line [split [read $channel] \n] {
        if {[regexp {^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\S+) } $line -> x0 y0 x1 y1 name]} {
            dict set ends $name [list [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}]]
        }
    }
    close $channel
    return $ends
}

# Symbol
test views-1.1 {symbol pins are the ports, in order} -body {
    lassign [tarsel::views::write diode $diode [file join $scratch sym]] sym sch
    list [file tail $sym] [file tail $sch] [sym_pins $sym]
} -result {diode.sym diode.sch {D S}}

test views-1.2 {symbol is a subcircuit} -body {
    set sym [lindex [tarsel::views::write fet $fet [file join $scratch sym]] 0]
    set channel [open $sym]
    set text [read $channel]
    close $channel
    list [sym_pins $sym] \
        [string match {*type=subcircuit*} $text] \
        [string match {*format="@name @pinlist @symname"*} $text] \
        [string match {*template="name=x1"*} $text]
} -result {{S D G B} 1 1 1}

# Schematic
test views-2.1 {schematic uses kit symbols by reference} -body {
    set sch [lindex [tarsel::views::write fet $fet [file join $scratch sch]] 1]
    set channel [open $sch]
    set lines [split [read $channel] \n]
    close $channel
    list [lindex $lines 0] \
        [llength [lsearch -all $lines {C {sky130_fd_pr/nfet_01v8.sym} *}]] \
        [llength [lsearch -all $lines {C {iopin.sym} *}]] \
        [llength [lsearch -all $lines {C {lab_pin.sym} *}]]
} -result {{v {xschem version=3.4.5 file_version=1.2}} 1 4 4}

test views-2.2 {terminal ends match the kit symbols} -body {
    set wrong {}
    dict for {device class} $tarsel::views::devices {
        set ends [dict get $tarsel::views::classes $class ends]
        dict for {terminal end} [kit_ends $device] {
            lassign $end x y
            lassign [dict get $ends $terminal] ex ey
            if {$x != $ex || $y != $ey} {
                lappend wrong $device $terminal
            }
        }
    }
    set wrong
} -result {}

# Netlist
test views-3.1 {two-port cell netlists with its ports and device} -body {
    set sch [lindex [tarsel::views::write diode $diode [file join $scratch net]] 1]
    netlist $sch [file join $scratch net_out]
} -result {.subckt diode D S
XM1 D D S S sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=2
.ends}

test views-3.2 {four-port cell netlists in description order} -body {
    set sch [lindex [tarsel::views::write fet $fet [file join $scratch net]] 1]
    netlist $sch [file join $scratch net_out]
} -result {.subckt fet S D G B
XM1 D G S B sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=2
.ends}

test views-3.3 {schematic without its symbol keeps the port order} -body {
    set desc [dict replace $fet ports {G B S D}]
    set sch [lindex [tarsel::views::write alone $desc [file join $scratch alone]] 1]
    file delete [file join $scratch alone alone.sym]
    netlist $sch [file join $scratch alone_out]
} -result {.subckt alone G B S D
XM1 D G S B sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=2
.ends}

test views-3.4 {guard ring alone has a port and no device} -body {
    set sch [lindex [tarsel::views::write ring {ports VSS devices {}} [file join $scratch net]] 1]
    netlist $sch [file join $scratch net_out]
} -result {.subckt ring VSS
.ends}

test views-3.5 {every device flavour, with an internal net} -body {
    set desc {
        ports {OUT IN VDD VSS}
        devices {
            {name MN device nfet_01v8 W 1 L 0.15 nf 1 pins {D mid G IN S VSS B VSS}}
            {name MNL device nfet_01v8_lvt W 0.42 L 0.150 nf 1 pins {D OUT G IN S mid B VSS}}
            {name MP device pfet_01v8 W 2.000 L 0.15 nf 2 pins {D OUT G IN S VDD B VDD}}
            {name MPL device pfet_01v8_lvt W 4.2 L 0.35 nf 4 pins {D OUT G IN S VDD B VDD}}
        }
    }
    set sch [lindex [tarsel::views::write flavours $desc [file join $scratch net]] 1]
    netlist $sch [file join $scratch net_out]
} -result {.subckt flavours OUT IN VDD VSS
XMN mid IN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 m=1
XMNL OUT IN mid VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 m=1
XMP OUT IN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=2
XMPL OUT IN VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1.05 nf=1 m=4
.ends}

test views-3.6 {fingers netlist as one-finger devices, which the kit's binned models accept} -body {
    set desc {ports {D S B} devices {{name M1 device nfet_01v8 W 4 L 1 nf 2 pins {D D G D S S B B}}}}
    set sch [lindex [tarsel::views::write binned $desc [file join $scratch net]] 1]
    set text [netlist $sch [file join $scratch net_out]]
    set deck [file join $scratch binned.sp]
    set handle [open $deck w]
    puts $handle "* one op point of the binned device"
    puts $handle ".lib [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice] tt"
    puts $handle $text
    puts $handle "X1 d 0 0 binned\nVd d 0 0.9\n.control\nset num_threads=1\nop\nprint i(vd)\n.endc\n.end"
    close $handle
    set output [exec ngspice -b $deck 2>@1]
    list [lindex [split $text \n] 1] [regexp {Fatal} $output] [regexp -line {^i\(vd\) = } $output]
} -result {{XM1 D D S B sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 m=2} 0 1}

test views-3.7 {MIM and res_high_po devices netlist with their kit names} -body {
    set desc {
        ports {TOP BOT P M VSS}
        devices {
            {name C1 device cap_mim_m3_1 W 5 L 5 mult 4 pins {c0 TOP c1 BOT}}
            {name R1 device res_high_po_0p69 L 3.5 mult 2 pins {P P M M B VSS}}
        }
    }
    set sch [lindex [tarsel::views::write passives $desc [file join $scratch net]] 1]
    netlist $sch [file join $scratch net_out]
} -result {.subckt passives TOP BOT P M VSS
XC1 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m=4
XR1 M P VSS sky130_fd_pr__res_high_po_0p69 L=3.5 mult=2 m=2
.ends}

# Refused descriptions
test views-4.1 {unknown device} -body {
    tarsel::views::write bad {ports {D S} devices {{name M1 device nfet_05v0 W 1 L 0.5 nf 1 pins {D D G D S S B S}}}} [file join $scratch bad]
} -returnCodes error -match glob -result {*unknown device 'nfet_05v0'*}

test views-4.2 {pins lack a terminal} -body {
    tarsel::views::write bad {ports {D S} devices {{name M1 device nfet_01v8 W 1 L 0.15 nf 1 pins {D D G D S S}}}} [file join $scratch bad]
} -returnCodes error -match glob -result {*lack terminal B*}

test views-4.3 {no ports key} -body {
    tarsel::views::write bad {devices {}} [file join $scratch bad]
} -returnCodes error -match glob -result {*has no ports key*}

test views-4.4 {net is neither a port nor a plain word} -body {
    tarsel::views::write bad {ports {D S} devices {{name M1 device nfet_01v8 W 1 L 0.15 nf 1 pins {D D G {a b} S S B S}}}} [file join $scratch bad]
} -returnCodes error -match glob -result {*net 'a b' is neither a port nor a plain word*}

test views-4.5 {nothing is written for a refused description} -body {
    catch {tarsel::views::write bad {devices {}} [file join $scratch refused]}
    file exists [file join $scratch refused]
} -result 0

file delete -force $scratch
cleanupTests
