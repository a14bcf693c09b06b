# The models come from the combined library, which loads several times faster
# than the one in libs.tech/ngspice. The wiring entry is the wire load of the
# check decks, in farads to ground per net, from the extraction of the
# unit's layout by the sign-off run. The drain diffusion is the length in um
# of a finger's drain beyond its gate in the layout writer, which sets the
# area and perimeter of the junction in the characterisation. The combined
# library keeps the mismatch term in its process sections, switched on by
# the global parameter MC_MM_SWITCH.
set kit {
    name sky130

    supply {nominal 1.2 min 1.1 max 1.3}
    unit_current {min 100e-9 max 300e-9}
    divisor_current {min 200e-9 max 600e-9}
    templates 9
    pixels 9
    temperature {min -40 max 85}

    corners {
        tt {process tt vdd 1.2 temp 27 passives nominal}
        ss {process ss vdd 1.1 temp -40 passives high}
        ff {process ff vdd 1.3 temp 85 passives low}
    }

    crossings {
        ss_hot {process ss vdd 1.1 temp 85 passives high}
        ff_low {process ff vdd 1.1 temp 85 passives low}
        ff_cold {process ff vdd 1.3 temp -40 passives low}
        tt_high {process tt vdd 1.2 temp 27 passives high}
        tt_low {process tt vdd 1.2 temp 27 passives low}
        sf_cold_low {process sf vdd 1.1 temp -40 passives nominal}
        sf_cold_high {process sf vdd 1.3 temp -40 passives nominal}
        sf_hot_low {process sf vdd 1.1 temp 85 passives nominal}
        sf_hot_high {process sf vdd 1.3 temp 85 passives nominal}
        fs_cold_low {process fs vdd 1.1 temp -40 passives nominal}
        fs_cold_high {process fs vdd 1.3 temp -40 passives nominal}
        fs_hot_low {process fs vdd 1.1 temp 85 passives nominal}
        fs_hot_high {process fs vdd 1.3 temp 85 passives nominal}
    }

    devices {
        translinear sky130_fd_pr__pfet_01v8
        tcascode sky130_fd_pr__pfet_01v8_lvt
        nmirror sky130_fd_pr__nfet_01v8
        ncascode sky130_fd_pr__nfet_01v8_lvt
        pmirror sky130_fd_pr__pfet_01v8_lvt
        pcascode sky130_fd_pr__pfet_01v8_lvt
        follower sky130_fd_pr__nfet_03v3_nvt
        capacitor sky130_fd_pr__cap_mim_m3_1
        resistor sky130_fd_pr__res_xhigh_po_0p35
    }

    candidates {
        translinear {{4.8 0.15} {5.76 0.18} {8 0.25} {11.2 0.35} {16 0.5} {32 1}}
        tcascode {{24 1} {1 5}}
        nmirror {{0.42 1} {1 2} {1 1} {0.42 6}}
        ncascode {{1 0.5} {2 0.5} {4 0.5}}
        pmirror {{0.42 8} {0.42 12} {0.42 16} {2 1}}
        pcascode {{1 0.5} {4 0.5}}
        follower {{1 0.8} {2 0.8} {4 0.8} {8 0.8} {1 0.9} {2 0.9} {0.42 0.9}}
    }

    wiring {
        vp 143e-15 vn 130e-15 vd 59e-15
        xp 73e-15 xn 27e-15 xd 36e-15
        yp 45e-15 yn 15e-15 yd 14e-15
        qp 37e-15 qn 28e-15 qd 33e-15
        fg1 34e-15 fg2 35e-15 fg3a 29e-15 fg3b 29e-15 fgp 17e-15 fgn 17e-15 fgd 17e-15
        fp 10e-15 fn 11e-15 fd 11e-15
        u 15e-15 v 29e-15 d 37e-15 ibias 64e-15 out 47e-15
        a 45e-15 z 83e-15 x3 52e-15 sm 103e-15 dr 119e-15 vcb 102e-15 vbl 22e-15
    }

    drain_diffusion 0.29

    models {
        library {$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice}
        sections {tt tt ss ss ff ff sf sf fs fs}
        mismatch {
            sections {tt tt ss ss ff ff sf sf fs fs}
            switch {parameter MC_MM_SWITCH}
        }
        passives {
            nominal {{$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice} tt}
            high {{$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice} hh}
            low {{$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice} ll}
        }
        osdi {}
        family bsim4
        scale 1
    }
}
