source [file join [file dirname [info script]] .. scripts model.tcl]

# Block runs of the channel at one corner give the model its parameters, the model runs every
# code, and a transistor run of nine codes checks it. Everything is written in SIGNOFF_DIR.

set root [pwd]
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_VDDD PDK_ROOT} {
    if {![info exists env($name)]} {
        puts stderr "model bench: $name is not set"
        exit 1
    }
}
set folder $env(SIGNOFF_DIR)
set vdda $env(SIGNOFF_VDD)
set vddd $env(SIGNOFF_VDDD)
set kit [file join $env(PDK_ROOT) ihp-sg13g2]

proc write_file {path text} {
    set stream [open $path w]
    puts -nonewline $stream $text
    close $stream
}

# RUN SET-UP
set osdi {}
foreach model {psp103 psp103_nqs r3_cmc mosvar} {
    append osdi "osdi [file join $kit libs.tech ngspice osdi $model.osdi]\n"
}
write_file [file join $folder .spiceinit] "set num_threads=1\nset ng_nomodcheck\n$osdi"
set env(SPICE_USERINIT_DIR) $folder

# The extracted cells come first, because ngspice keeps the first definition of a subcircuit
# and channel.sp includes the schematics of the same cells.
proc deck {name schedule saved} {
    global env root kit
    # A little past the last hold, so that rounding leaves its end inside the waveform.
    set stop [expr {[dict get [lindex $schedule end] end] + 10e-9}]
    set text "* snoramp model bench: $name run\n"
    append text ".include $env(SIGNOFF_HEADER)\n"
    append text ".include $env(SIGNOFF_NETLIST)\n"
    append text ".include [file join $kit libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]\n"
    append text ".include [file join $root circuits channel.sp]\n"
    append text ".param ledcase=0\n"
    append text ".include [file join $root benches surroundings.sp]\n\n"
    append text "* SWITCHES\n"
    append text [model::switch_sources $schedule]
    append text "Rrst rst_drive rst 50\nRtrack track_drive track 50\nRramp ramp_drive ramp 50\nRpark park_drive park 50\n"
    append text "Xdut bias rst track ramp park 0 monitor led_k vdda vddd 0 channel\n"
    append text ".include [file join $root benches bias.sp]\n\n"
    append text ".control\nsave $saved\ntran 5n [format %.8gu [expr {$stop * 1e6}]]\n"
    append text "write $name.raw $saved\nrusage time\n.endc\n.end\n"
    return $text
}

proc simulate {name schedule saved} {
    global folder
    write_file [file join $folder $name.sp] [deck $name $schedule $saved]
    if {[catch {exec ngspice -b $name.sp > $name.log 2>@1} message options]} {
        error "ngspice $name.sp failed: $message (see $name.log)"
    }
    set waveform [measure::read_raw [file join $folder $name.raw]]
    set columns [dict get $waveform columns]
    set stop [dict get [lindex $schedule end] end]
    if {[lindex [dict get $columns time] end] < $stop * (1 - 1e-6)} {
        error "the $name run stopped early"
    }
    return $columns
}

proc column {columns name} {
    if {![dict exists $columns $name]} {
        error "the waveform has no $name"
    }
    return [dict get $columns $name]
}

if {[catch {
    cd $folder

    # BLOCK RUN
    # A ramp of 262 counts for the slope table and the delays, which stays under the overrange
    # guard's trip, four codes for the pedestals, long holds at codes 224 and 0 for the droop, then
    # code 255 after code 0 for the driver. The driver's sense node falls from the code-224 level
    # for about a microsecond after the next reset, and through the park switch and the op-amp's
    # input it leaves the held node of that conversion 0.5 mV high, so the code-0 pedestal and the
    # reset level come from a second code 0, once the driver rests.
    set block [model::schedule {{262 2e-6} {32 2e-6} {96 2e-6} {160 2e-6} {224 20e-6} {0 10e-6} {0 30e-6}
        {255 10e-6}} 10.1e-6]
    set columns [simulate block $block \
        "v(xdut.held) v(xdut.sense) i(vled_meter) v(rst_drive) v(track_drive) v(ramp_drive) v(xdut.rst_high) v(xdut.track_high) v(xdut.ramp_high)"]
    set times [column $columns time]
    set held [column $columns v(xdut.held)]

    # The delays come from the third conversion, whose edges the long first ramp cannot disturb.
    # Where that ramp reaches the overrange guard's trip, the guard forces the switch lines until
    # the second conversion's rst clears it, so that conversion's first edge is no edge.
    set ramp [lindex $block 0]
    set third [lindex $block 2]
    set scalars {}
    foreach line {rst track ramp} {
        set drive [column $columns v(${line}_drive)]
        set output [column $columns v(xdut.${line}_high)]
        set rise [dict get $third start]
        set fall [dict get $third [expr {$line eq "rst" ? "reset_end" : "hold_edge"}]]
        if {$line eq "ramp"} {
            set rise [dict get $third ramp_start]
        }
        dict set scalars delay_${line}_rise [model::delay $times $drive $output $rise rise $vddd $vdda]
        dict set scalars delay_${line}_fall [model::delay $times $drive $output $fall fall $vddd $vdda]
    }
    set slope [model::slope_table $times $held $ramp [dict get $scalars delay_ramp_rise]]
    dict set scalars start_step [dict get $slope start_step]

    set ramp_stop [expr {min([dict get $scalars delay_track_fall], [dict get $scalars delay_ramp_fall])}]
    set pedestals {}
    foreach entry [lrange $block 0 4] {
        lappend pedestals [model::pedestal $times $held $entry $ramp_stop]
    }
    set dark [lindex $block 6]
    dict set scalars pedestal_zero [lindex [model::pedestal $times $held $dark $ramp_stop] 1]
    set droops [list [model::droop $times $held $dark] [model::droop $times $held [lindex $block 4]]]
    dict set scalars v_reset [model::sample $times $held [dict get $dark hold_edge]]
    set scalars [dict merge $scalars [model::driver $times $held [column $columns v(xdut.sense)] \
        [column $columns i(vled_meter)] $dark [lindex $block 7]]]
    model::write_parameters parameters.txt $scalars \
        [list slope [dict get $slope table] pedestal [lsort -real -index 0 $pedestals] droop $droops]

    # MODEL
    exec iverilog -g2012 -o sweep.vvp [file join $root model sweep.sv] [file join $root model snoramp_model.sv] \
        [file join $root rtl snoramp_control.sv] 2>@1
    exec vvp -n sweep.vvp +parameters=parameters.txt > sweep.log 2>@1
    set model [model::read_sweep sweep.log]
    set linearity [model::linearity $model]

    # TRANSISTORS
    # Codes 0 to 4 in turn give the smallest steps, the others the span.
    set codes [model::schedule {{0 1.2e-6} {1 1.2e-6} {2 1.2e-6} {3 1.2e-6} {4 1.2e-6} {64 1.2e-6}
        {128 1.2e-6} {192 1.2e-6} {255 1.2e-6}} 10.1e-6]
    set columns [simulate codes $codes "v(xdut.held)"]
    set transistor [dict create]
    foreach entry $codes {
        dict set transistor [dict get $entry code] [model::sample [column $columns time] \
            [column $columns v(xdut.held)] [expr {[dict get $entry hold_edge] + 1e-6}]]
    }
    set agree [model::agreement $model [dict filter $transistor script {code value} {
        expr {$code in {1 64 128 192 255}}
    }] [dict get $linearity lsb]]
    set steps [model::steps $model $transistor [dict get $linearity lsb]]
    set handle [open transistor.txt w]
    dict for {code value} $transistor {
        puts $handle "held $code $value"
    }
    close $handle
} message]} {
    puts stderr "model bench: $message"
    exit 1
}

puts [format "dnl_lsb = %.4f" [dict get $linearity dnl]]
puts [format "inl_lsb = %.4f" [dict get $linearity inl]]
puts [format "agree_lsb = %.4f" $agree]
puts [format "steps_lsb = %.4f" $steps]
puts [format "lsb_mv = %.4f" [expr {1e3 * [dict get $linearity lsb]}]]
puts [format "full_scale_v = %.5f" [dict get $model 255]]
