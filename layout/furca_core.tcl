# device sizes as in spice/furca_core.spice, w is the total width over nf fingers
# name model w l nf drain gate source stage row columns (one column per finger)
set devices {
    {cal_inv_p          pfet_01v8     1    0.25 1 calb             cal              vdd                 mux    p {-5}}
    {cal_inv_n          nfet_01v8     0.5  0.15 1 calb             cal              vss                 mux    n {-5}}
    {force_inv_p        pfet_01v8     1    0.25 1 force_b          force            vdd                 mux    p {5}}
    {force_inv_n        nfet_01v8     0.5  0.15 1 force_b          force            vss                 mux    n {5}}

    {sa_tail            pfet_01v8     4    0.25 1 tail             comp_clk_b       vdd                 sa     p {0}}
    {sa_inp             pfet_01v8_lvt 8    0.5  2 drain_p          inp              tail                sa     p {-3 2}}
    {sa_inn             pfet_01v8_lvt 8    0.5  2 drain_n          inn              tail                sa     p {-2 3}}
    {sa_cross_pp        pfet_01v8_lvt 2    0.35 1 out_p            out_n            drain_p             sa     p {-5}}
    {sa_cross_pn        pfet_01v8_lvt 2    0.35 1 out_n            out_p            drain_n             sa     p {5}}
    {sa_cross_np        nfet_01v8     1    0.15 1 out_p            out_n            vss                 sa     n {-2.5}}
    {sa_cross_nn        nfet_01v8     1    0.15 1 out_n            out_p            vss                 sa     n {2.5}}
    {sa_reset_op        nfet_01v8     0.5  0.15 1 out_p            comp_clk_b       vss                 sa     n {-3.5}}
    {sa_reset_on        nfet_01v8     0.5  0.15 1 out_n            comp_clk_b       vss                 sa     n {3.5}}
    {sa_reset_dp        nfet_01v8     0.5  0.15 1 drain_p          comp_clk_b       vss                 sa     n {-1.5}}
    {sa_reset_dn        nfet_01v8     0.5  0.15 1 drain_n          comp_clk_b       vss                 sa     n {1.5}}
    {sa_reset_tail      nfet_01v8     0.5  0.15 1 tail             comp_clk_b       vss                 sa     n {0}}

    {set_inv_p          pfet_01v8     2    0.25 1 set_b            out_p            vdd                 sr     p {-3}}
    {set_inv_n          nfet_01v8     0.42 0.5  1 set_b            out_p            vss                 sr     n {-3}}
    {reset_inv_p        pfet_01v8     2    0.25 1 reset_b          out_n            vdd                 sr     p {3}}
    {reset_inv_n        nfet_01v8     0.42 0.5  1 reset_b          out_n            vss                 sr     n {3}}
    {sr_nand_q_pa       pfet_01v8     1    0.25 1 decision         set_b            vdd                 sr     p {-2}}
    {sr_nand_q_pb       pfet_01v8     1    0.25 1 decision         decision_b       vdd                 sr     p {-1}}
    {sr_nand_q_na       nfet_01v8     1    0.15 1 decision         decision_b       sr_nand_q_stack     sr     n {-1}}
    {sr_nand_q_nb       nfet_01v8     1    0.15 1 sr_nand_q_stack  set_b            vss                 sr     n {-2}}
    {sr_nand_qb_pa      pfet_01v8     1    0.25 1 decision_b       reset_b          vdd                 sr     p {2}}
    {sr_nand_qb_pb      pfet_01v8     1    0.25 1 decision_b       decision         vdd                 sr     p {1}}
    {sr_nand_qb_na      nfet_01v8     1    0.15 1 decision_b       decision         sr_nand_qb_stack    sr     n {1}}
    {sr_nand_qb_nb      nfet_01v8     1    0.15 1 sr_nand_qb_stack reset_b          vss                 sr     n {2}}
    {decision_inv_p     pfet_01v8     1    0.25 1 result_b         decision         vdd                 sr     p {-4}}
    {decision_inv_n     nfet_01v8     0.5  0.15 1 result_b         decision         vss                 sr     n {-4}}
    {decision_b_inv_p   pfet_01v8     1    0.25 1 result           decision_b       vdd                 sr     p {4}}
    {decision_b_inv_n   nfet_01v8     0.5  0.15 1 result           decision_b       vss                 sr     n {4}}

    {cal_mux_dec_n      nfet_01v8     0.5  0.15 1 dac_d            calb             result              mux    n {3}}
    {cal_mux_dec_p      pfet_01v8     1    0.25 1 dac_d            cal              result              mux    p {4}}
    {cal_mux_force_n    nfet_01v8     0.5  0.15 1 dac_d            cal              force               mux    n {4}}
    {cal_mux_force_p    pfet_01v8     1    0.25 1 dac_d            calb             force               mux    p {3}}
    {cal_mux_dec_b_n    nfet_01v8     0.5  0.15 1 dac_db           calb             result_b            mux    n {-3}}
    {cal_mux_dec_b_p    pfet_01v8     1    0.25 1 dac_db           cal              result_b            mux    p {-4}}
    {cal_mux_force_b_n  nfet_01v8     0.5  0.15 1 dac_db           cal              force_b             mux    n {-4}}
    {cal_mux_force_b_p  pfet_01v8     1    0.25 1 dac_db           calb             force_b             mux    p {-3}}

    {dac_latch_pass_n       nfet_01v8 0.5  0.15 1 dac_store            gclk_b     dac_d                 latch  n {2}}
    {dac_latch_pass_p       pfet_01v8 1    0.25 1 dac_store            gclk       dac_d                 latch  p {1}}
    {dac_latch_inv_p        pfet_01v8 1    0.25 1 bit_off              dac_store  vdd                   latch  p {3}}
    {dac_latch_inv_n        nfet_01v8 0.5  0.15 1 bit_off              dac_store  vss                   latch  n {3}}
    {dac_latch_fb_pa        pfet_01v8 1    0.25 1 dac_latch_fb_up      bit_off    vdd                   latch  p {4}}
    {dac_latch_fb_pb        pfet_01v8 1    0.25 1 dac_store            gclk_b     dac_latch_fb_up       latch  p {2}}
    {dac_latch_fb_na        nfet_01v8 0.5  0.15 1 dac_store            gclk       dac_latch_fb_down     latch  n {1}}
    {dac_latch_fb_nb        nfet_01v8 0.5  0.15 1 dac_latch_fb_down    bit_off    vss                   latch  n {4}}
    {dac_latch_b_pass_n     nfet_01v8 0.5  0.15 1 dac_store_b          gclk_b     dac_db                latch  n {-2}}
    {dac_latch_b_pass_p     pfet_01v8 1    0.25 1 dac_store_b          gclk       dac_db                latch  p {-1}}
    {dac_latch_b_inv_p      pfet_01v8 1    0.25 1 bit_on               dac_store_b vdd                  latch  p {-3}}
    {dac_latch_b_inv_n      nfet_01v8 0.5  0.15 1 bit_on               dac_store_b vss                  latch  n {-3}}
    {dac_latch_b_fb_pa      pfet_01v8 1    0.25 1 dac_latch_b_fb_up    bit_on     vdd                   latch  p {-4}}
    {dac_latch_b_fb_pb      pfet_01v8 1    0.25 1 dac_store_b          gclk_b     dac_latch_b_fb_up     latch  p {-2}}
    {dac_latch_b_fb_na      nfet_01v8 0.5  0.15 1 dac_store_b          gclk       dac_latch_b_fb_down   latch  n {-1}}
    {dac_latch_b_fb_nb      nfet_01v8 0.5  0.15 1 dac_latch_b_fb_down  bit_on     vss                   latch  n {-4}}

    {bit_inv_p          pfet_01v8     1    0.25 1 bit_b            bit_on           vdd                 mux    p {-2}}
    {bit_inv_n          nfet_01v8     0.5  0.15 1 bit_b            bit_on           vss                 mux    n {-2}}
    {bit_buf_p          pfet_01v8     2    0.25 1 bit              bit_b            vdd                 mux    p {-1}}
    {bit_buf_n          nfet_01v8     1    0.15 1 bit              bit_b            vss                 mux    n {-1}}
    {bit_balance_p      pfet_01v8     1    0.25 1 bit_balance_out  bit_off          vdd                 mux    p {2}}
    {bit_balance_n      nfet_01v8     0.5  0.15 1 bit_balance_out  bit_off          vss                 mux    n {2}}

    {logic_latch_pass_n     nfet_01v8 0.5  0.15 1 logic_store          gclk_b     result                latch  n {6}}
    {logic_latch_pass_p     pfet_01v8 1    0.25 1 logic_store          gclk       result                latch  p {5}}
    {logic_latch_inv_p      pfet_01v8 1    0.25 1 logic_hold           logic_store vdd                  latch  p {7}}
    {logic_latch_inv_n      nfet_01v8 0.5  0.15 1 logic_hold           logic_store vss                  latch  n {7}}
    {logic_latch_fb_pa      pfet_01v8 1    0.25 1 logic_latch_fb_up    logic_hold vdd                   latch  p {8}}
    {logic_latch_fb_pb      pfet_01v8 1    0.25 1 logic_store          gclk_b     logic_latch_fb_up     latch  p {6}}
    {logic_latch_fb_na      nfet_01v8 0.5  0.15 1 logic_store          gclk       logic_latch_fb_down   latch  n {5}}
    {logic_latch_fb_nb      nfet_01v8 0.5  0.15 1 logic_latch_fb_down  logic_hold vss                   latch  n {8}}
    {dec_buf_p          pfet_01v8     2    0.25 1 dec              logic_hold       vdd                 mux    p {1}}
    {dec_buf_n          nfet_01v8     1    0.15 1 dec              logic_hold       vss                 mux    n {1}}
    {balance_latch_pass_n   nfet_01v8 0.5  0.15 1 balance_store        gclk_b     result_b              latch  n {-6}}
    {balance_latch_pass_p   pfet_01v8 1    0.25 1 balance_store        gclk       result_b              latch  p {-5}}
    {balance_latch_inv_p    pfet_01v8 1    0.25 1 balance_hold         balance_store vdd                latch  p {-7}}
    {balance_latch_inv_n    nfet_01v8 0.5  0.15 1 balance_hold         balance_store vss                latch  n {-7}}
    {balance_latch_fb_pa    pfet_01v8 1    0.25 1 balance_latch_fb_up  balance_hold vdd                 latch  p {-8}}
    {balance_latch_fb_pb    pfet_01v8 1    0.25 1 balance_store        gclk_b     balance_latch_fb_up   latch  p {-6}}
    {balance_latch_fb_na    nfet_01v8 0.5  0.15 1 balance_store        gclk       balance_latch_fb_down latch  n {-5}}
    {balance_latch_fb_nb    nfet_01v8 0.5  0.15 1 balance_latch_fb_down balance_hold vss                latch  n {-8}}

    {s1_nor_pa          pfet_01v8     2    0.25 1 s1_nor_stack     bit_on           vdd                 driver p {-1}}
    {s1_nor_pb          pfet_01v8     2    0.25 1 s1               s1b              s1_nor_stack        driver p {-2}}
    {s1_nor_na          nfet_01v8     0.5  0.15 1 s1               bit_on           vss                 driver n {-1}}
    {s1_nor_nb          nfet_01v8     0.5  0.15 1 s1               s1b              vss                 driver n {-2}}
    {s1b_nor_pa         pfet_01v8     2    0.25 1 s1b_nor_stack    bit_off          vdd                 driver p {1}}
    {s1b_nor_pb         pfet_01v8     2    0.25 1 s1b              s1               s1b_nor_stack       driver p {2}}
    {s1b_nor_na         nfet_01v8     0.5  0.15 1 s1b              bit_off          vss                 driver n {1}}
    {s1b_nor_nb         nfet_01v8     0.5  0.15 1 s1b              s1               vss                 driver n {2}}

    {dac2_on_nor_pa     pfet_01v8     2    0.25 1 dac2_on_nor_stack bit_on          vdd                 driver p {-7}}
    {dac2_on_nor_pb     pfet_01v8     2    0.25 1 dac2_on          cal              dac2_on_nor_stack   driver p {-8}}
    {dac2_on_nor_na     nfet_01v8     0.5  0.15 1 dac2_on          bit_on           vss                 driver n {-7}}
    {dac2_on_nor_nb     nfet_01v8     0.5  0.15 1 dac2_on          cal              vss                 driver n {-8}}
    {dac2_off_nand_pa   pfet_01v8     1    0.25 1 dac2_off         bit_off          vdd                 driver p {7}}
    {dac2_off_nand_pb   pfet_01v8     1    0.25 1 dac2_off         calb             vdd                 driver p {8}}
    {dac2_off_nand_na   nfet_01v8     1    0.15 1 dac2_off         bit_off          dac2_off_nand_stack driver n {7}}
    {dac2_off_nand_nb   nfet_01v8     1    0.15 1 dac2_off_nand_stack calb          vss                 driver n {8}}
    {s2_nor_pa          pfet_01v8     2    0.25 1 s2_nor_stack     dac2_on          vdd                 driver p {-3}}
    {s2_nor_pb          pfet_01v8     2    0.25 1 s2               s2b              s2_nor_stack        driver p {-4}}
    {s2_nor_na          nfet_01v8     0.5  0.15 1 s2               dac2_on          vss                 driver n {-3}}
    {s2_nor_nb          nfet_01v8     0.5  0.15 1 s2               s2b              vss                 driver n {-4}}
    {s2b_nor_pa         pfet_01v8     2    0.25 1 s2b_nor_stack    dac2_off         vdd                 driver p {3}}
    {s2b_nor_pb         pfet_01v8     2    0.25 1 s2b              s2               s2b_nor_stack       driver p {4}}
    {s2b_nor_na         nfet_01v8     0.5  0.15 1 s2b              dac2_off         vss                 driver n {3}}
    {s2b_nor_nb         nfet_01v8     0.5  0.15 1 s2b              s2               vss                 driver n {4}}

    {dac3_on_nor_pa     pfet_01v8     2    0.25 1 dac3_on_nor_stack bit_off         vdd                 driver p {9}}
    {dac3_on_nor_pb     pfet_01v8     2    0.25 1 dac3_on          cal              dac3_on_nor_stack   driver p {10}}
    {dac3_on_nor_na     nfet_01v8     0.5  0.15 1 dac3_on          bit_off          vss                 driver n {9}}
    {dac3_on_nor_nb     nfet_01v8     0.5  0.15 1 dac3_on          cal              vss                 driver n {10}}
    {dac3_off_nand_pa   pfet_01v8     1    0.25 1 dac3_off         bit_on           vdd                 driver p {-9}}
    {dac3_off_nand_pb   pfet_01v8     1    0.25 1 dac3_off         calb             vdd                 driver p {-10}}
    {dac3_off_nand_na   nfet_01v8     1    0.15 1 dac3_off         bit_on           dac3_off_nand_stack driver n {-9}}
    {dac3_off_nand_nb   nfet_01v8     1    0.15 1 dac3_off_nand_stack calb          vss                 driver n {-10}}
    {s3_nor_pa          pfet_01v8     2    0.25 1 s3_nor_stack     dac3_on          vdd                 driver p {5}}
    {s3_nor_pb          pfet_01v8     2    0.25 1 s3               s3b              s3_nor_stack        driver p {6}}
    {s3_nor_na          nfet_01v8     0.5  0.15 1 s3               dac3_on          vss                 driver n {5}}
    {s3_nor_nb          nfet_01v8     0.5  0.15 1 s3               s3b              vss                 driver n {6}}
    {s3b_nor_pa         pfet_01v8     2    0.25 1 s3b_nor_stack    dac3_off         vdd                 driver p {-5}}
    {s3b_nor_pb         pfet_01v8     2    0.25 1 s3b              s3               s3b_nor_stack       driver p {-6}}
    {s3b_nor_na         nfet_01v8     0.5  0.15 1 s3b              dac3_off         vss                 driver n {-5}}
    {s3b_nor_nb         nfet_01v8     0.5  0.15 1 s3b              s3               vss                 driver n {-6}}
}

# Drains face the axis unless listed here. The tail reset turns its drain to the left, against the
# tail switch above it, so that the tail reaches both drains alike.
set drains_outside {sa_reset_tail}

# dummies take the finger size of the device named last
set dummies {
    {sa_dummy_outer_left  sa p -4 sa_inp}
    {sa_dummy_inner_left  sa p -1 sa_inp}
    {sa_dummy_inner_right sa p 1  sa_inp}
    {sa_dummy_outer_right sa p 4  sa_inp}
}

# stage row columns
set taps {
    {sa     p {-6 6}}
    {sa     n {-4.5 4.5}}
    {sr     p {-5 0 5}}
    {sr     n {-5 0 5}}
    {mux    p {-6 0 6}}
    {mux    n {-6 0 6}}
    {latch  p {-9 0 9}}
    {latch  n {-9 0 9}}
    {driver p {-11 0 11}}
    {driver n {-11 0 11}}
}

# from the bottom up
set stages {sa sr mux latch driver}

set ports {vdd vss inp inn comp_clk_b gclk gclk_b cal force bit dec s1 s1b s2 s2b s3 s3b}
set probes {decision decision_b out_p out_n}

# matched pairs, drawn as mirror images
set pairs {
    {inp inn} {drain_p drain_n} {out_p out_n} {set_b reset_b} {decision decision_b} {result_b result}
    {dac_db dac_d} {dac_store_b dac_store} {bit_on bit_off} {bit_b bit_balance_out} {s1 s1b} {s2 s2b}
    {s3b s3}
}

# Tracks of the comparator's channels, from the bottom up, so that each net of a pair has the
# same switching neighbours as its partner and no clock runs beside an input. Names in braces
# share a track, net< and net> are the halves of a split net left and right of the axis, and +net
# is a shield of that net across the channel.
set track_order {
    sa_nsd   {vss tail {drain_p< drain_n>} {drain_n< drain_p>} {out_p< out_n>} {out_n< out_p>}}
    sa_gate  {comp_clk_b {out_n< out_p>} {out_p< out_n>} {inp< inn>} vdd {inn< inp>}}
    sa_psd   {vdd tail {drain_p< drain_n>} {drain_n< drain_p>} {out_p< out_n>} {out_n< out_p>}}
    mux_gate {{bit_on bit_off} cal calb}
    driver_gate {{bit_on bit_off} {s1 dac2_on dac2_off} {s1b dac3_on dac3_off} +vss}
}

set split_nets {inp inn drain_p drain_n out_p out_n decision decision_b}

# Bridges stacked over a row at the pitch given, each pair's two at mirrored places in the stack, so
# that every bridge has its partner's neighbours. A row grows to hold its stack.
set bridge_order {
    sa,p {0.7 {drain_p out_p inp inn out_n drain_n}}
}

# Spines placed by hand. The supplies run at both edges and the tail on the axis, so that neither
# runs beside one net of a pair alone, and the StrongARM's halves run close to their contacts.
set spine_at {
    vdd        {-19.6 19.6}
    vss        {-18.2 18.2}
    tail       {0}
    drain_n<   {-1.4}
    drain_p>   {1.4}
    inn<       {-2.8}
    inp>       {2.8}
    inp<       {-4.9}
    inn>       {4.9}
    drain_p<   {-6.3}
    drain_n>   {6.3}
    out_p<     {-7.7}
    out_n>     {7.7}
    out_n<     {-9.1}
    out_p>     {9.1}
    comp_clk_b {-11.2}
}

# tracks drawn symmetric about the axis
set centred {vdd vss tail comp_clk_b}

# grid in um
set column_pitch 1.6
set track_pitch 0.6
set track_width 0.3
set stub_width 0.26
set spine_pitch 0.7
set spine_width 0.4
set spine_clearance_default 1.4
set channel_margin 0.5
set row_margin 0.35

set unit 0.005
set scratch_x -200

proc units {microns} {
    return [expr {int(round($microns / $::unit))}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [units [expr {min($x1, $x2)}]] [units [expr {min($y1, $y2)}]] \
        [units [expr {max($x1, $x2)}]] [units [expr {max($y1, $y2)}]]
    paint $layer
}

proc via {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# wire length bookkeeping for the matched pairs
proc add_length {net layer length} {
    global wire_length
    set net [real_net $net]
    if {![info exists wire_length($net,$layer)]} {
        set wire_length($net,$layer) 0.0
    }
    set wire_length($net,$layer) [expr {$wire_length($net,$layer) + $length}]
}

# read back what the generator drew: contact columns and the gate contact, in um from the origin
proc device_geometry {def} {
    set file [open $def.mag]
    set text [read $file]
    close $file
    set layer ""
    set viali {}
    set polycont {}
    set xmin 1e9
    set xmax -1e9
    set ymin 1e9
    set ymax -1e9
    foreach line [split $text "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} {
            continue
        }
        if {![regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            continue
        }
        set box [list [expr {$x1 * $::unit}] [expr {$y1 * $::unit}] [expr {$x2 * $::unit}] [expr {$y2 * $::unit}]]
        switch -- $layer {
            viali { lappend viali $box }
            polycont { lappend polycont $box }
        }
        if {$layer ni {checkpaint nwell}} {
            set xmin [expr {min($xmin, [lindex $box 0])}]
            set ymin [expr {min($ymin, [lindex $box 1])}]
            set xmax [expr {max($xmax, [lindex $box 2])}]
            set ymax [expr {max($ymax, [lindex $box 3])}]
        }
    }
    set gate {}
    set columns {}
    foreach box $viali {
        lassign $box x1 y1 x2 y2
        set on_poly 0
        foreach contact $polycont {
            lassign $contact px1 py1 px2 py2
            if {$x1 < $px2 && $px1 < $x2 && $y1 < $py2 && $py1 < $y2} {
                set on_poly 1
            }
        }
        if {$on_poly} {
            set gate $box
        } else {
            lappend columns $box
        }
    }
    set columns [lsort -real -index 0 $columns]
    if {$gate eq "" || [llength $columns] != 2} {
        error "unexpected geometry in $def"
    }
    return [dict create gate $gate left [lindex $columns 0] right [lindex $columns 1] \
        bbox [list $xmin $ymin $xmax $ymax]]
}

# One finger, generated once for each size and orientation, with no guard ring since the rows have
# their own taps. The new cell is written at once so that its geometry can be read back.
proc finger_def {model w l row} {
    global definitions
    set key "$model/$w/$l/$row"
    if {[info exists definitions($key)]} {
        return $definitions($key)
    }
    if {$row eq "n"} {
        set contacts {topc 1 botc 0}
    } else {
        set contacts {topc 0 botc 1}
    }
    box values [units $::scratch_x] 0 [units $::scratch_x] 0
    magic::gencell sky130::sky130_fd_pr__$model scratch w $w l $l nf 1 m 1 guard 0 {*}$contacts
    set def [instance list celldef scratch]
    select cell scratch
    delete
    writeall force $def
    set definitions($key) [list $def [device_geometry $def]]
    return $definitions($key)
}

cellname create furca_core
load furca_core
snap internal
drc off

# fingers, with the contact columns wired mirror-wise about x = 0
set fingers {}
foreach device $devices {
    lassign $device name model w l nf drain gate source stage row columns
    if {[llength $columns] != $nf} {
        error "$name has $nf fingers and [llength $columns] columns"
    }
    set finger_w [expr {$w / double($nf)}]
    set index 0
    foreach column $columns {
        set x [expr {$column * $column_pitch}]
        if {($x > 0) != ($name in $drains_outside)} {
            set left $drain
            set right $source
        } else {
            set left $source
            set right $drain
        }
        set instance [expr {$nf > 1 ? "${name}_$index" : $name}]
        lappend fingers [list $instance $model $finger_w $l $left $gate $right $stage $row $x]
        incr index
    }
}
foreach dummy $dummies {
    lassign $dummy name stage row column like
    lassign [lsearch -inline -index 0 $devices $like] - model w l nf
    lappend fingers [list $name $model [expr {$w / double($nf)}] $l vdd vdd vdd $stage $row [expr {$column * $column_pitch}]]
}

# pins: net, channel, side of the channel that the pin comes from, instance, contact and x
set pins {}
foreach finger $fingers {
    lassign $finger instance model w l left gate right stage row x
    lassign [finger_def $model $w $l $row] def geometry
    set finger_def($instance) $def
    set finger_geometry($instance) $geometry
    if {$row eq "n"} {
        lappend pins [list $gate ${stage}_gate below $instance gate $x]
        lappend pins [list $left ${stage}_nsd above $instance left $x]
        lappend pins [list $right ${stage}_nsd above $instance right $x]
    } else {
        lappend pins [list $gate ${stage}_gate above $instance gate $x]
        lappend pins [list $left ${stage}_psd below $instance left $x]
        lappend pins [list $right ${stage}_psd below $instance right $x]
    }
}
set tap_count 0
foreach tap $taps {
    lassign $tap stage row columns
    foreach column $columns {
        set instance tap$tap_count
        incr tap_count
        set x [expr {$column * $column_pitch}]
        set tap_at($instance) [list $stage $row $x]
        if {$row eq "n"} {
            lappend pins [list vss ${stage}_nsd above $instance tap $x]
        } else {
            lappend pins [list vdd ${stage}_psd below $instance tap $x]
        }
    }
}

# pin x from the finger's own contacts
proc pin_x {instance part x} {
    global finger_geometry
    if {$part eq "tap"} {
        return $x
    }
    lassign [dict get $finger_geometry($instance) $part] x1 y1 x2 y2
    return [expr {$x + ($x1 + $x2) / 2.0}]
}

set channels {}
foreach stage $stages {
    lappend channels ${stage}_nsd ${stage}_gate ${stage}_psd
}

# A net of a pair that crosses the axis is wired as two halves, each the mirror image of the
# partner's other half, and the halves are joined by a bridge on metal4.
foreach pair $pairs {
    lassign $pair a b
    if {$a in $split_nets} {
        lappend mirror_pairs [list $a< $b>] [list $a> $b<]
    } else {
        lappend mirror_pairs $pair
    }
}

proc real_net {net} {
    return [string trimright $net <>]
}

set nets {}
foreach pin $pins {
    lassign $pin net channel side instance part x
    set pin_x [pin_x $instance $part $x]
    if {$net in $split_nets} {
        set net [expr {$pin_x < 0 ? "$net<" : "$net>"}]
    }
    lappend net_pins($net) [list $channel $side $instance $part $pin_x]
    if {$net ni $nets} {
        lappend nets $net
    }
}

# spines on metal3 join a net's channels, mirrored pairs at mirrored places
# the halves of a split net share one span, which holds their bridge
proc channel_span {net} {
    global net_pins channels split_nets
    set members [list $net]
    if {[real_net $net] in $split_nets} {
        set members {}
        foreach half [list [real_net $net]< [real_net $net]>] {
            if {[info exists net_pins($half)]} {
                lappend members $half
            }
        }
    }
    set low 1000
    set high -1
    foreach pin [concat {*}[lmap member $members {set net_pins($member)}]] {
        set index [lsearch $channels [lindex $pin 0]]
        set low [expr {min($low, $index)}]
        set high [expr {max($high, $index)}]
    }
    # the row above stays free too, so that the bridge can run there
    if {[real_net $net] in $split_nets} {
        incr high
    }
    return [list $low $high]
}

proc median_x {net} {
    global net_pins
    set xs [lsort -real [lmap pin $net_pins($net) {lindex $pin 4}]]
    return [lindex $xs [expr {[llength $xs] / 2}]]
}

# Spines keep one place free on each side, and those of a matched pair two, so that no net runs
# right beside another over a long spine.
proc spine_free {x span clearance} {
    global spines spine_span spine_clearance
    lassign $span low high
    foreach net [array names spines] {
        lassign $spine_span($net) other_low other_high
        if {$low > $other_high || $other_low > $high} {
            continue
        }
        foreach other_x $spines($net) {
            if {abs($other_x - $x) < max($clearance, $spine_clearance($net)) - 1e-6} {
                return 0
            }
        }
    }
    return 1
}

proc place_spines {net xs span clearance} {
    global spines spine_span spine_clearance
    set spines($net) $xs
    set spine_span($net) $span
    set spine_clearance($net) $clearance
}

set spine_nets {}
foreach pair $mirror_pairs {
    lappend spine_nets {*}$pair
}
foreach net $nets {
    if {$net ni $spine_nets} {
        lappend spine_nets $net
    }
}

# by hand first, then each net near the middle of its pins
foreach net $spine_nets {
    if {[dict exists $spine_at $net]} {
        set xs [dict get $spine_at $net]
        set span [channel_span $net]
        foreach x $xs {
            if {![spine_free $x $span $spine_clearance_default]} {
                error "the spine of $net at $x meets another"
            }
        }
        place_spines $net $xs $span $spine_clearance_default
    }
}
foreach net $spine_nets {
    if {[info exists spines($net)]} {
        continue
    }
    set span [channel_span $net]
    if {[lindex $span 0] == [lindex $span 1] && $net ni $ports && [real_net $net] ni $split_nets} {
        continue
    }
    set partner ""
    foreach pair $mirror_pairs {
        if {[lindex $pair 0] eq $net} {
            set partner [lindex $pair 1]
        }
    }
    set clearance [expr {$partner ne "" ? 3 * $spine_pitch : $spine_clearance_default}]
    set target [expr {round([median_x $net] / $spine_pitch)}]
    for {set step 0} {$step < 200} {incr step} {
        set k [expr {$target + (($step % 2) ? ($step + 1) / 2 : -$step / 2)}]
        set x [expr {$k * $spine_pitch}]
        if {![spine_free $x $span $clearance]} {
            continue
        }
        if {$partner ne ""} {
            set partner_span [channel_span $partner]
            if {abs($x) < 1.5 * $spine_pitch || ![spine_free [expr {-$x}] $partner_span $clearance]} {
                continue
            }
            place_spines $partner [list [expr {-$x}]] $partner_span $clearance
        }
        place_spines $net [list $x] $span $clearance
        break
    }
    if {![info exists spines($net)]} {
        error "no room for the spine of $net"
    }
}

# tracks on metal2, a net takes one track in each channel that it reaches
proc track_free {channel track low high net} {
    global track_use
    if {![info exists track_use($channel,$track)]} {
        return 1
    }
    foreach use $track_use($channel,$track) {
        lassign $use other other_low other_high
        if {$low < $other_high + 0.3 && $other_low < $high + 0.3} {
            return 0
        }
    }
    return 1
}

# a stub from below must end under a stub from above at the same place
proc track_allowed {channel track net} {
    global channel_pins net_track
    foreach pin $channel_pins($channel,$net) {
        lassign $pin side x
        foreach other [array names net_track $channel,*] {
            set other_net [lindex [split $other ,] 1]
            if {$other_net eq $net} {
                continue
            }
            foreach other_pin $channel_pins($channel,$other_net) {
                lassign $other_pin other_side other_x
                if {$other_side eq $side || abs($other_x - $x) > 0.45} {
                    continue
                }
                if {$side eq "below" && $track >= $net_track($other)} {
                    return 0
                }
                if {$side eq "above" && $track <= $net_track($other)} {
                    return 0
                }
            }
        }
    }
    return 1
}

foreach net $nets {
    foreach pin $net_pins($net) {
        lassign $pin channel side instance part x
        lappend channel_pins($channel,$net) [list $side $x]
    }
}

proc track_span {channel net} {
    global channel_pins spines centred
    set xs [lmap pin $channel_pins($channel,$net) {lindex $pin 1}]
    if {[info exists spines($net)]} {
        lappend xs {*}$spines($net)
    }
    set low [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
    set high [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
    if {$net in $centred} {
        set high [expr {max(abs($low), abs($high))}]
        set low [expr {-$high}]
    }
    return [list $low $high]
}

set shields {}
foreach channel $channels {
    set tracks 0
    set ordered 0
    set placed {}
    if {[dict exists $track_order $channel]} {
        set track 0
        foreach names [dict get $track_order $channel] {
            set used 0
            foreach net $names {
                if {[string index $net 0] eq "+"} {
                    set net [string range $net 1 end]
                    set xs $spines($net)
                    set low [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
                    set high [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
                    lappend track_use($channel,$track) [list $net $low $high]
                    lappend shields [list $channel $track $net $low $high]
                    set used 1
                    continue
                }
                if {![info exists channel_pins($channel,$net)]} {
                    continue
                }
                lassign [track_span $channel $net] low high
                if {![track_free $channel $track $low $high $net] || ![track_allowed $channel $track $net]} {
                    error "$net does not fit on track $track of $channel"
                }
                lappend track_use($channel,$track) [list $net $low $high]
                set net_track($channel,$net) $track
                set net_span($channel,$net) [list $low $high]
                lappend placed $net
                set used 1
            }
            if {$used} {
                incr track
            }
        }
        set tracks $track
    }
    set ordered $tracks
    set members {}
    foreach net $spine_nets {
        if {[info exists channel_pins($channel,$net)] && $net ni $placed} {
            lappend members [list $net {*}[track_span $channel $net]]
        }
    }
    foreach member $members {
        lassign $member net low high
        for {set track $ordered} {$track < 100} {incr track} {
            if {[track_free $channel $track $low $high $net] && [track_allowed $channel $track $net]} {
                break
            }
        }
        if {$track == 100} {
            error "no track for $net in $channel"
        }
        lappend track_use($channel,$track) [list $net $low $high]
        set net_track($channel,$net) $track
        set net_span($channel,$net) [list $low $high]
        set tracks [expr {max($tracks, $track + 1)}]
    }
    set channel_tracks($channel) $tracks
}

# vertical placement from the bottom up
proc row_extent {row_name} {
    global fingers finger_geometry
    lassign [split $row_name ,] stage row
    set bottom 1e9
    set top -1e9
    foreach finger $fingers {
        lassign $finger instance model w l left gate right finger_stage finger_row x
        if {$finger_stage ne $stage || $finger_row ne $row} {
            continue
        }
        lassign [dict get $finger_geometry($instance) gate] gx1 gy1 gx2 gy2
        lassign [dict get $finger_geometry($instance) bbox] bx1 by1 bx2 by2
        # measured from the gate contact's outer edge
        if {$row eq "n"} {
            set bottom [expr {min($bottom, $by1 - $gy2)}]
            set top [expr {max($top, $by2 - $gy2)}]
        } else {
            set bottom [expr {min($bottom, $by1 - $gy1)}]
            set top [expr {max($top, $by2 - $gy1)}]
        }
    }
    return [list $bottom $top]
}

set y 0.0
foreach stage $stages {
    foreach part {nsd n gate p psd} {
        if {$part in {n p}} {
            lassign [row_extent $stage,$part] low high
            set height [expr {$high - $low + 2 * $row_margin}]
            if {[dict exists $bridge_order $stage,$part]} {
                lassign [dict get $bridge_order $stage,$part] pitch names
                set stack [expr {[llength $names] * $pitch + 0.6}]
                set height [expr {max($height, $stack)}]
            }
            if {$part eq "n"} {
                set gate_line($stage,n) [expr {$y + $height - $row_margin}]
            } else {
                set gate_line($stage,p) [expr {$y + $row_margin}]
            }
            set row_span($stage,$part) [list $y [expr {$y + $height}]]
        } else {
            set channel ${stage}_$part
            set height [expr {max(1, $channel_tracks($channel)) * $track_pitch + 2 * $channel_margin}]
            set channel_bottom($channel) $y
        }
        set y [expr {$y + $height}]
    }
}
set cell_top $y

proc track_y {channel track} {
    global channel_bottom channel_margin track_pitch
    return [expr {$channel_bottom($channel) + $channel_margin + $track_pitch / 2.0 + $track * $track_pitch}]
}

# devices
foreach finger $fingers {
    lassign $finger instance model w l left gate right stage row x
    lassign [dict get $finger_geometry($instance) gate] gx1 gy1 gx2 gy2
    if {$row eq "n"} {
        set origin_y [expr {$gate_line($stage,n) - $gy2}]
    } else {
        set origin_y [expr {$gate_line($stage,p) - $gy1}]
    }
    set finger_origin($instance) [list $x $origin_y]
    set placed [getcell $finger_def($instance) child 0 0 parent [format %.3fum $x] [format %.3fum $origin_y]]
    select cell $placed
    identify $instance
}

# taps
foreach instance [lsort -dictionary [array names tap_at]] {
    lassign $tap_at($instance) stage row x
    lassign $row_span($stage,$row) low high
    if {$row eq "n"} {
        set y [expr {$low + $row_margin + 0.3}]
        set diffusion psubstratepdiff
        set contact psubstratepcontact
    } else {
        set y [expr {$high - $row_margin - 0.3}]
        set diffusion nsubstratendiff
        set contact nsubstratencontact
    }
    set tap_y($instance) $y
    via $diffusion $x $y 0.47
    via locali $x $y 0.33
    via $contact $x $y 0.17
    via viali $x $y 0.17
    via metal1 $x $y 0.29
}

# n wells over the p rows
foreach stage $stages {
    lassign $row_span($stage,p) low high
    set left 1e9
    set right -1e9
    foreach pin $pins {
        lassign $pin net channel side instance part x
        if {[string match ${stage}_* $channel] && ($channel eq "${stage}_psd" || ($channel eq "${stage}_gate" && $side eq "above"))} {
            set left [expr {min($left, $x)}]
            set right [expr {max($right, $x)}]
        }
    }
    rect nwell [expr {$left - 1.0}] [expr {$low - 0.1}] [expr {$right + 1.0}] [expr {$high + 0.1}]
}

# stubs on metal1 from each contact to its track, then the via
foreach net $nets {
    foreach pin $net_pins($net) {
        lassign $pin channel side instance part x
        set ty [track_y $channel $net_track($channel,$net)]
        if {$part eq "tap"} {
            set start $tap_y($instance)
        } else {
            lassign $finger_origin($instance) ox oy
            lassign [dict get $finger_geometry($instance) $part] x1 y1 x2 y2
            set start [expr {$oy + ($y1 + $y2) / 2.0}]
        }
        set half [expr {$stub_width / 2.0}]
        if {$side eq "below"} {
            set end [expr {$ty + 0.16}]
        } else {
            set end [expr {$ty - 0.16}]
        }
        rect metal1 [expr {$x - $half}] $start [expr {$x + $half}] $end
        add_length $net metal1 [expr {abs($end - $start)}]
        via via1 $x $ty 0.26
    }
}

# tracks, and their vias to the spines
foreach name [array names net_track] {
    lassign [split $name ,] channel net
    lassign $net_span($channel,$net) low high
    set ty [track_y $channel $net_track($name)]
    set half [expr {$track_width / 2.0}]
    rect metal2 $low [expr {$ty - $half}] $high [expr {$ty + $half}]
    add_length $net metal2 [expr {$high - $low}]
    if {[info exists spines($net)]} {
        foreach x $spines($net) {
            via via2 $x $ty 0.28
        }
    }
}

# shields, joined at the net's spines
foreach shield $shields {
    lassign $shield channel track net low high
    set ty [track_y $channel $track]
    set half [expr {$track_width / 2.0}]
    rect metal2 $low [expr {$ty - $half}] $high [expr {$ty + $half}]
    foreach x $spines($net) {
        via via2 $x $ty 0.28
    }
}

# spines, from the lowest to the highest track of the net
foreach net [array names spines] {
    set low 1e9
    set high -1e9
    foreach channel $channels {
        if {[info exists net_track($channel,$net)]} {
            set ty [track_y $channel $net_track($channel,$net)]
            set low [expr {min($low, $ty - 0.25)}]
            set high [expr {max($high, $ty + 0.25)}]
        }
    }
    foreach shield $shields {
        lassign $shield channel track shield_net
        if {$shield_net eq $net} {
            set ty [track_y $channel $track]
            set low [expr {min($low, $ty - 0.25)}]
            set high [expr {max($high, $ty + 0.25)}]
        }
    }
    # a port on one track gets a pad just large enough for metal3's minimum area
    if {$high - $low < 0.6} {
        set high [expr {$low + 0.6}]
    }
    set spine_end($net) [list $low $high]
}

# Bridges on metal4 cross the axis, each at its own height and reached by both half spines. The
# two bridges of a pair run side by side over a row of devices where they can, clear of the tracks,
# and other bridges keep 4 um away.
set bridges {}
dict for {row stack} $bridge_order {
    lassign $stack pitch names
    lassign $row_span($row) row_low row_high
    set middle [expr {($row_low + $row_high) / 2.0}]
    set count [llength $names]
    set index 0
    foreach net $names {
        set y [expr {$middle + ($index - ($count - 1) / 2.0) * $pitch}]
        incr index
        lappend bridges [list $net $y]
    }

    # every half spine of the stack passes under every bridge of it
    set stack_low [expr {$middle - ($count - 1) / 2.0 * $pitch - 0.3}]
    set stack_high [expr {$middle + ($count - 1) / 2.0 * $pitch + 0.3}]
    foreach net $names {
        foreach half [list $net< $net>] {
            lassign $spine_end($half) low high
            set spine_end($half) [list [expr {min($low, $stack_low)}] [expr {max($high, $stack_high)}]]
        }
    }
}
foreach net $split_nets {
    set placed_bridge [lsearch -index 0 -inline $bridges $net]
    if {$placed_bridge ne ""} {
        lassign $spine_end($net<) left_low left_high
        lassign $spine_end($net>) right_low right_high
        set y [lindex $placed_bridge 1]
        foreach half [list $net< $net>] {
            lassign $spine_end($half) low high
            set spine_end($half) [list [expr {min($low, $y - 0.3)}] [expr {max($high, $y + 0.3)}]]
        }
        set left [lindex $spines($net<) 0]
        set right [lindex $spines($net>) 0]
        rect metal4 [expr {$left - 0.2}] [expr {$y - 0.2}] [expr {$right + 0.2}] [expr {$y + 0.2}]
        add_length $net metal4 [expr {$right - $left + 0.4}]
        via via3 $left $y 0.32
        via via3 $right $y 0.32
        continue
    }
    lassign $spine_end($net<) left_low left_high
    lassign $spine_end($net>) right_low right_high
    set low [expr {min($left_low, $right_low) + 0.3}]
    set high [expr {max($left_high, $right_high) - 0.3}]
    set above 1e9
    foreach name [array names row_span] {
        lassign $row_span($name) row_low row_high
        if {$row_low >= $high && $row_low < $above} {
            set above $row_low
            set high_row $row_high
        }
    }
    if {$above < 1e9} {
        set high [expr {$high_row - 0.3}]
    }
    set first_of_pair [expr {[lsearch -index 0 $pairs $net] >= 0}]
    set inside {}
    set outside {}
    for {set candidate $low} {$candidate <= $high} {set candidate [expr {$candidate + 0.05}]} {
        set in_row 0
        foreach name [array names row_span] {
            lassign $row_span($name) row_low row_high
            if {$candidate > $row_low + 0.3 && $candidate + 0.7 < $row_high - 0.3} {
                set in_row 1
            }
        }
        if {$in_row} {
            lappend inside $candidate
        } else {
            lappend outside $candidate
        }
    }
    set y ""
    foreach candidate [concat $inside $outside] {
        set clear 1
        foreach bridge $bridges {
            lassign $bridge other other_y
            set spacing [expr {[list $net $other] in $pairs || [list $other $net] in $pairs ? 0.7 : 4.2}]
            if {abs($other_y - $candidate) < $spacing || ($first_of_pair && abs($other_y - $candidate - 0.7) < 4.2)} {
                set clear 0
            }
        }
        if {$first_of_pair && $candidate + 0.7 > $high} {
            set clear 0
        }
        if {$clear} {
            set y $candidate
            break
        }
    }
    if {$y eq ""} {
        error "no room for the bridge of $net"
    }
    lappend bridges [list $net $y]
    foreach half [list $net< $net>] {
        lassign $spine_end($half) low high
        set spine_end($half) [list [expr {min($low, $y - 0.3)}] [expr {max($high, $y + 0.3)}]]
    }
    set left [lindex $spines($net<) 0]
    set right [lindex $spines($net>) 0]
    rect metal4 [expr {$left - 0.2}] [expr {$y - 0.2}] [expr {$right + 0.2}] [expr {$y + 0.2}]
    add_length $net metal4 [expr {$right - $left + 0.4}]
    via via3 $left $y 0.32
    via via3 $right $y 0.32
}

# the halves of both nets of a pair run the same height, whichever bridge is higher
foreach pair $pairs {
    lassign $pair a b
    if {$a ni $split_nets} {
        continue
    }
    set halves [list $a< $a> $b< $b>]
    set low [tcl::mathfunc::min {*}[lmap half $halves {lindex $spine_end($half) 0}]]
    set high [tcl::mathfunc::max {*}[lmap half $halves {lindex $spine_end($half) 1}]]
    foreach half $halves {
        set spine_end($half) [list $low $high]
    }
}

set half [expr {$spine_width / 2.0}]
foreach net [array names spines] {
    lassign $spine_end($net) low high
    foreach x $spines($net) {
        rect metal3 [expr {$x - $half}] $low [expr {$x + $half}] $high
        add_length $net metal3 [expr {$high - $low}]
    }
}

# labels: ports on their spines, probed inner nets on a track
# The label goes at the spine's top end, clear of the vias, so that Magic keeps it on metal3.
foreach net [concat $ports $probes] {
    set spine $net
    if {$net in $split_nets} {
        set spine $net<
    }
    if {![info exists spine_end($spine)]} {
        error "labelled net $net has no spine"
    }
    lassign $spine_end($spine) low high
    set x [lindex $spines($spine) 0]
    box values [units $x] [units [expr {$high - 0.04}]] [units $x] [units [expr {$high - 0.04}]]
    label $net c metal3
}

# wire lengths of the matched pairs
set report [open furca_core.wires w]
foreach pair $pairs {
    foreach net $pair {
        set line "$net"
        foreach layer {metal1 metal2 metal3 metal4} {
            if {![info exists wire_length($net,$layer)]} {
                set wire_length($net,$layer) 0.0
            }
            append line [format " %s %.2f" $layer $wire_length($net,$layer)]
        }
        puts $report $line
    }
}
close $report

# tracks of each channel, from the bottom up
set report [open furca_core.tracks w]
foreach channel $channels {
    set line "$channel"
    for {set track 0} {$track < $channel_tracks($channel)} {incr track} {
        set names {}
        foreach use $track_use($channel,$track) {
            lappend names [lindex $use 0]
        }
        append line " | [join $names { }]"
    }
    puts $report $line
}
foreach net [lsort [array names spines]] {
    puts $report "spine $net [join [lmap x $spines($net) {format %.2f $x}] { }] [join [lmap y $spine_end($net) {format %.2f $y}] { }]"
}
foreach bridge $bridges {
    puts $report [format "bridge %s %.2f" {*}$bridge]
}
close $report

select top cell
set bbox [box values]
puts [format "furca_core %.2f x %.2f um" [expr {([lindex $bbox 2] - [lindex $bbox 0]) * $unit}] \
    [expr {([lindex $bbox 3] - [lindex $bbox 1]) * $unit}]]

cellname delete (UNNAMED)
writeall force
gds write furca_core.gds
quit -noprompt
