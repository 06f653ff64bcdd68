# ==============================================================================
# ophrys_core.tcl  Layout of the ophrys-tank LNA core
# ==============================================================================
# Run by make layout from an empty folder, which receives the generated
# device cells, ophrys_core.gds and its abstract ophrys_core.lef.

# ==============================================================================
# Blocks
# ==============================================================================

# Each block file beside this one defines draw_<block>, which draws the
# block's own cell and returns its width and height first.
namespace eval core {
    variable blocks {bias pairsinks shunt banktank}
}

set layout_dir [file dirname [info script]]
foreach name [concat helpers $core::blocks] {
    source [file join $layout_dir $name.tcl]
}

# ==============================================================================
# Core
# ==============================================================================

namespace eval core {

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

# Ports and centre lines, in um from each block's origin. The block sizes
# come from their draw procedures.
variable bias_centre      70.445
variable pairsinks_centre 29.9
variable shunt_centre     22.5
variable banktank_centre  49.68

variable bias_top         {vg {120.73 122.73} bn_hg {123.13 125.13} bn_lg {125.53 127.53} ncas {127.93 129.93} lgon {130.33 132.33}}
variable bias_bottom      {pd {95.18 97.18} hg {97.58 99.58} trim2 {99.98 101.98} trim1 {102.38 104.38} trim0 {104.78 106.78}}
variable bias_vss         {0 4}
variable bias_vdd         {4.6 8.6}
variable pairsinks_bottom {ncas {19.4 21.4} bn_hg {21.9 23.9} vss {24.4 28.4} vg {28.9 30.9} bn_lg {31.4 33.4}}
variable pairsinks_out    {outp {10.95 19.99} outn {39.81 48.85}}
variable pairsinks_in     {inp {0 32.7 4 36.7} inn {55.8 27.2 59.8 31.2}}
variable shunt_top        {vdd {19.6 20.8} lgon {21.9 23.1} vss {24.2 25.4}}
variable banktank_bottom  {vdd {38.68 40.68} code0 {41.18 43.18} code1 {43.68 45.68} vss {47.68 51.68} code2 {53.68 55.68} code3 {56.18 58.18}}
variable banktank_out     {outp {0.28 37.68} outn {61.68 99.08}}

# Channels between blocks, tracks bottom up. A track order keeps every met2
# drop clear of the drops of other nets above and below it.
variable lower_tracks {ncas bn_hg bn_lg vg vss lgon}
variable upper_tracks {lgon code3 code2 code1 code0 vdd vss}
variable track_pitch 1.3
variable track_width 0.6
variable lower_channel 8.3
variable upper_channel 10.8

# The shunt sits on the pair, under the upper channel. lgon rises from the
# lower channel to the upper one on a strap beside the pair.
variable shunt_gap   1.0
variable strap_gap   1.5
variable strap_width 1.0

# Substrate ring, its clearance to the blocks, and the pins beyond it
variable ring_width 1.0
variable ring_clear 3.0

# ------------------------------------------------------------------------------
# Drawing primitives
# ------------------------------------------------------------------------------

namespace import ::helpers::rect ::helpers::pin

# Here the box is the metal, with the cuts 0.2 um inside it
proc stack {x1 y1 x2 y2 from to} {
    foreach shape [helpers::stack_shapes $x1 $y1 $x2 $y2 $from $to 0.2 0.2] {
        rect {*}$shape
    }
}

# Block cell with its origin at x y. The shunt is placed by its origin
# because its drawing starts 0.45 um inside it.
proc instance {cell name x y} {
    helpers::set_box $x $y $x $y
    getcell $cell child 0 0
    identify $name
    select clear
}

# A channel: each net drops on met2 from its lower ports to its met3 track and
# rises on met2 from the track to its upper ports. A net's ports are one or
# more spans x1 x2.
proc channel {tracks bottom top lower upper} {
    variable track_pitch
    variable track_width
    foreach net $tracks {
        set y [track_y $tracks $net $bottom]
        set y1 [expr {$y - $track_width / 2.0}]
        set y2 [expr {$y + $track_width / 2.0}]
        set xs {}
        if {[dict exists $lower $net]} {
            foreach {x1 x2} [dict get $lower $net] {
                rect m2 $x1 $bottom $x2 $y2
                stack $x1 $y1 $x2 $y2 m2 m3
                lappend xs $x1 $x2
            }
        }
        if {[dict exists $upper $net]} {
            foreach {x1 x2} [dict get $upper $net] {
                rect m2 $x1 $y1 $x2 $top
                stack $x1 $y1 $x2 $y2 m2 m3
                lappend xs $x1 $x2
            }
        }
        rect m3 [tcl::mathfunc::min {*}$xs] $y1 [tcl::mathfunc::max {*}$xs] $y2
    }
}

proc track_y {tracks net bottom} {
    variable track_pitch
    return [expr {$bottom + 0.9 + [lsearch $tracks $net] * $track_pitch}]
}

proc shifted {ports dx} {
    set moved {}
    dict for {net spans} $ports {
        set xs {}
        foreach x $spans {
            lappend xs [expr {$x + $dx}]
        }
        dict set moved $net $xs
    }
    return $moved
}

# Substrate tap ring on metal1, outer edge on the given box
proc ring {x1 y1 x2 y2 width} {
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + $width}] \
                            $x1 [expr {$y2 - $width}] $x2 $y2 \
                            $x1 $y1 [expr {$x1 + $width}] $y2 \
                            [expr {$x2 - $width}] $y1 $x2 $y2] {
        rect psd $a $b $c $d
        rect li $a $b $c $d
        rect m1 $a $b $c $d
        rect psc [expr {$a + 0.3}] [expr {$b + 0.3}] [expr {$c - 0.3}] [expr {$d - 0.3}]
        rect mcon [expr {$a + 0.3}] [expr {$b + 0.3}] [expr {$c - 0.3}] [expr {$d - 0.3}]
    }
}

# ------------------------------------------------------------------------------
# Core
# ------------------------------------------------------------------------------

proc draw {} {
    variable blocks
    variable bias_centre; variable pairsinks_centre; variable shunt_centre
    variable banktank_centre
    variable bias_top; variable bias_bottom; variable bias_vss; variable bias_vdd
    variable pairsinks_bottom; variable pairsinks_out; variable pairsinks_in
    variable shunt_top; variable banktank_bottom; variable banktank_out
    variable lower_tracks; variable upper_tracks
    variable lower_channel; variable upper_channel
    variable shunt_gap; variable strap_gap; variable strap_width
    variable ring_width; variable ring_clear

    # Block cells
    foreach block $blocks {
        lassign [draw_$block] width($block) height($block)
    }
    load ophrys_core -silent

    # Blocks on one centre line, bias at the origin
    set px [expr {$bias_centre - $pairsinks_centre}]
    set py [expr {$height(bias) + $lower_channel}]
    set pair_top [expr {$py + $height(pairsinks)}]
    set sx [expr {$bias_centre - $shunt_centre}]
    set sy [expr {$pair_top + $shunt_gap}]
    set upper_bottom [expr {$sy + $height(shunt)}]
    set bx [expr {$bias_centre - $banktank_centre}]
    set by [expr {$upper_bottom + $upper_channel}]
    instance bias xbias 0 0
    instance pairsinks xpairsinks $px $py
    instance shunt xshunt $sx $sy
    instance banktank xbanktank $bx $by

    # Ring and core edge
    set left   [expr {min(0, $bx) - $ring_clear - $ring_width}]
    set right  [expr {max($width(bias), $bx + $width(banktank)) + $ring_clear + $ring_width}]
    set bottom [expr {-$ring_clear - $ring_width}]
    set top    [expr {$by + $height(banktank) + $ring_clear + $ring_width}]
    ring $left $bottom $right $top $ring_width

    # Supply straps of the bias, up the left side to the upper channel
    lassign $bias_vss vss1 vss2
    lassign $bias_vdd vdd1 vdd2
    set strap_top [expr {$by - 0.5}]
    rect m2 $vss1 $height(bias) $vss2 $strap_top
    rect m2 $vdd1 $height(bias) $vdd2 $strap_top

    # Bias to sinks and pair, and lgon up beside the pair
    set strap [list [expr {$px + $width(pairsinks) + $strap_gap}] \
                   [expr {$px + $width(pairsinks) + $strap_gap + $strap_width}]]
    set pair_ports [dict merge [shifted $pairsinks_bottom $px] [list lgon $strap]]
    set lower [dict merge $bias_top [list vss $bias_vss]]
    channel $lower_tracks $height(bias) $py $lower $pair_ports
    rect m2 [lindex $strap 0] $py [lindex $strap 1] $upper_bottom

    # Supplies and control lines to the bank and the shunt, control lines on
    # to the left edge
    set bank_ports [shifted $banktank_bottom $bx]
    set shunt_ports [shifted $shunt_top $sx]
    set lower [list vss [concat $bias_vss [dict get $shunt_ports vss]] \
                    vdd [concat $bias_vdd [dict get $shunt_ports vdd]] \
                    lgon [concat $strap [dict get $shunt_ports lgon]]]
    channel $upper_tracks $upper_bottom $by $lower $bank_ports
    foreach net {code3 code2 code1 code0} {
        set y [track_y $upper_tracks $net $upper_bottom]
        set x1 [lindex [dict get $bank_ports $net] 0]
        rect m3 $left [expr {$y - 0.3}] $x1 [expr {$y + 0.3}]
        pin $net m3 $left [expr {$y - 0.3}] [expr {$left + 1.0}] [expr {$y + 0.3}]
    }

    # Outputs from the pair's drains over the shunt to the bank, met5 pads
    # over the joins
    foreach net {outp outn} {
        lassign [dict get $pairsinks_out $net] a1 a2
        lassign [dict get $banktank_out $net] b1 b2
        set x1 [expr {max($a1 + $px, $b1 + $bx)}]
        set x2 [expr {min($a2 + $px, $b2 + $bx)}]
        rect m4 $x1 [expr {$pair_top - 1.0}] $x2 [expr {$by + 1.0}]
    }

    # Substrate ring to vss at the bottom
    rect m2 $vss1 $bottom $vss2 0
    stack $vss1 $bottom $vss2 [expr {$bottom + $ring_width}] m1 m2

    # Pins
    foreach net {pd hg trim2 trim1 trim0} {
        lassign [dict get $bias_bottom $net] x1 x2
        pin $net m2 $x1 $bottom $x2 0
    }
    pin vss m2 $vss1 $bottom $vss2 0
    rect m2 $vdd1 $bottom $vdd2 0
    pin vdd m2 $vdd1 $bottom $vdd2 0
    lassign [dict get $pairsinks_in inp] x1 y1 x2 y2
    rect m3 $left [expr {$py + $y1}] [expr {$px + $x2}] [expr {$py + $y2}]
    pin inp m3 $left [expr {$py + $y1}] [expr {$left + 2.0}] [expr {$py + $y2}]
    lassign [dict get $pairsinks_in inn] x1 y1 x2 y2
    rect m3 [expr {$px + $x1}] [expr {$py + $y1}] $right [expr {$py + $y2}]
    pin inn m3 [expr {$right - 2.0}] [expr {$py + $y1}] $right [expr {$py + $y2}]
    foreach net {outp outn} {
        lassign [dict get $pairsinks_out $net] a1 a2
        lassign [dict get $banktank_out $net] b1 b2
        set x1 [expr {max($a1 + $px, $b1 + $bx)}]
        set x2 [expr {min($a2 + $px, $b2 + $bx)}]
        set ym [expr {($upper_bottom + $by) / 2.0}]
        stack $x1 [expr {$ym - 2.5}] $x2 [expr {$ym + 2.5}] m4 m5
        pin $net m5 $x1 [expr {$ym - 2.5}] $x2 [expr {$ym + 2.5}]
    }
    return [list [expr {$right - $left}] [expr {$top - $bottom}]]
}
}

# ==============================================================================
# Abstract
# ==============================================================================

namespace eval core {

# Directions and uses of the pins, for the LEF; a pin not in pin_uses is a signal
variable pin_classes {
    inp input inn input outp output outn output hg input pd input
    code3 input code2 input code1 input code0 input
    trim2 input trim1 input trim0 input vdd inout vss inout
}
variable pin_uses {
    vdd power vss ground
}

# Implant that the GDS grows round the substrate ring's taps, beyond the cell's
# drawn edge (psdm enclosure of tap)
variable implant_margin 0.125

# Pins' directions and uses, and an outline as large as the GDS, set after the
# GDS is written
proc abstract {} {
    variable pin_classes; variable pin_uses; variable implant_margin
    dict for {net class} $pin_classes {
        port $net class $class
        if {[dict exists $pin_uses $net]} {
            port $net use [dict get $pin_uses $net]
        } else {
            port $net use signal
        }
    }
    select top cell
    box grow c ${implant_margin}um
    set outline {}
    foreach value [box values] {
        lappend outline [format %.3fum [expr {$value * [cif scale out]}]]
    }
    property FIXED_BBOX $outline
}
}

# ==============================================================================
# Main
# ==============================================================================

if {[catch {
    core::draw
    select top cell
    gds write ophrys_core.gds
    core::abstract
    lef write ophrys_core
} problem]} {
    puts stderr "ophrys_core.tcl: $problem"
    file delete -force ophrys_core.gds ophrys_core.lef
}
quit -noprompt
