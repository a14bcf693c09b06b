# The kit has no native or low-threshold device, so sg13_lv_pmos takes the
# PMOS roles that SKY130 fills with pfet_01v8_lvt, and sg13_lv_nmos takes
# the NMOS cascodes of nfet_01v8_lvt, as the devices of least threshold
# that the kit has. An sg13_lv_nmos follower would need its gate above
# vdd, and at ff, 85 C a forced node sits within 0.06 V of vdd, which
# leaves no room for a bias source above it. The forced nodes are
# therefore driven by common-source sg13_lv_pmos drivers with NMOS bias
# sinks. The DC elements are rhigh at its default width of 0.5 um, because
# its sheet resistance is five times that of rppd (1360 against 260 ohm
# per square at res_typ), so a few megohms take a fifth of the poly. The
# PSP and resistor models are OSDI devices, which the start-up file of
# each build folder loads, and the cards take lengths in metres. The
# mismatch sections of cornerMOSlv.lib give every instance its own draw of
# threshold, mobility, width and length while its parameter mm_ok is 1,
# which is the default, so the characterisation gives mm_ok to every
# instance it places.
#
# There is no SG13G2 layout yet, so the wiring entry repeats the SKY130
# extraction of the unit's layout as an estimate of the wire load, on the
# nets that the driven unit keeps. The drain diffusion of 0.34 um is the
# contact-to-gate spacing Cnt.f (0.11 um), the contact width Cnt.a (0.16
# um) and the Activ enclosure of the contact Cnt.c (0.07 um) of the SG13G2
# layout rules.
set kit {
    name sg13g2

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
        translinear sg13_lv_pmos
        tcascode sg13_lv_pmos
        nmirror sg13_lv_nmos
        ncascode sg13_lv_nmos
        pmirror sg13_lv_pmos
        pcascode sg13_lv_pmos
        follower sg13_lv_nmos
        driver sg13_lv_pmos
        capacitor cap_cmim
        resistor rhigh
    }

    candidates {
        translinear {{2 1} {4 0.5} {7 0.25} {8 0.25} {10 1} {10 0.5} {10 0.25} {10 0.13}}
        tcascode {{24 1} {1 5} {0.42 16}}
        nmirror {{0.42 1} {1 2} {1 1} {0.42 6}}
        ncascode {{1 0.5} {2 0.5} {4 0.5}}
        pmirror {{0.42 8} {0.42 12} {0.42 16} {2 1}}
        pcascode {{1 0.5} {4 0.5}}
        follower {{1 0.8} {2 0.8} {4 0.8} {8 0.8} {1 0.9} {2 0.9} {0.42 0.9}}
        driver {{1 0.5} {2 0.5} {4 0.5} {8 0.5} {1 1} {2 1} {4 1}}
    }

    wiring {
        vp 143e-15 vn 130e-15 vd 59e-15
        xp 73e-15 xn 27e-15 xd 36e-15
        qp 37e-15 qn 28e-15 qd 33e-15
        fg1 34e-15 fg2 35e-15 fg3a 29e-15 fg3b 29e-15 fgp 17e-15 fgn 17e-15 fgd 17e-15
        fp 10e-15 fn 11e-15 fd 11e-15
        u 15e-15 v 29e-15 d 37e-15 ibias 64e-15 out 47e-15
        a 45e-15 z 83e-15 x3 52e-15 sm 103e-15 dr 119e-15 vcb 102e-15
    }

    drain_diffusion 0.34

    models {
        library {$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib}
        sections {tt mos_tt ss mos_ss ff mos_ff sf mos_sf fs mos_fs}
        mismatch {
            sections {
                tt mos_tt_mismatch ss mos_ss_mismatch ff mos_ff_mismatch
                sf mos_sf_mismatch fs mos_fs_mismatch
            }
            switch {instance mm_ok}
        }
        passives {
            nominal {
                {$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib} res_typ
                {$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib} cap_typ
            }
            high {
                {$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib} res_wcs
                {$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib} cap_wcs
            }
            low {
                {$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib} res_bcs
                {$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib} cap_bcs
            }
        }
        osdi {
            {$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi}
            {$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi}
            {$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi}
        }
        family psp103
        scale 1e-6
    }
}
