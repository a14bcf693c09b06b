# The models come from the combined library, which loads several times faster
# than the one in libs.tech/ngspice.
set kit {
    name sky130

    supply {nominal 1.2 min 1.1 max 1.3}
    unit_current {min 100e-9 max 300e-9}
    divisor_current {min 200e-9 max 600e-9}
    templates 9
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
        mirror sky130_fd_pr__nfet_01v8
        cascode sky130_fd_pr__nfet_01v8_lvt
        pmirror sky130_fd_pr__pfet_01v8_lvt
        pcascode sky130_fd_pr__pfet_01v8_lvt
        nbias sky130_fd_pr__nfet_01v8
        pbias sky130_fd_pr__pfet_01v8
        follower sky130_fd_pr__nfet_01v8_lvt
        capacitor sky130_fd_pr__cap_mim_m3_1
        resistor sky130_fd_pr__res_xhigh_po_0p35
    }

    candidates {
        translinear {{25 0.5} {50 1} {20 1} {50 0.5}}
        mirror {{4 8}}
        cascode {{4 1}}
        pmirror {{8 4}}
        pcascode {{4 1}}
        nbias {{1 8}}
        pbias {{4 1}}
        follower {{10 0.5} {40 0.5} {100 0.5}}
    }

    models {
        library {$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice}
        sections {tt tt ss ss ff ff sf sf fs fs}
    }
}
