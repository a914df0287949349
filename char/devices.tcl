# Geometries for the device table

# Geometries marked batch 2 or 3 are simulated in decks of their own. The
# picoampere leakage figures sit below the solver's absolute tolerance and
# move in the last digit whenever a deck gains devices, so later additions
# go into a new batch to keep the earlier figures as they were.
set devices {}

# Add the diode and mirror PMOS, and the 4/2 diode of the plan
lappend devices {name pmos_mirror_w2_l1      model sky130_fd_pr__pfet_01v8_lvt w 2    l 1    nf 1 role pmos}
lappend devices {name pmos_mirror_w4_l1      model sky130_fd_pr__pfet_01v8_lvt w 4    l 1    nf 1 role pmos}
lappend devices {name pmos_mirror_w8_l1      model sky130_fd_pr__pfet_01v8_lvt w 8    l 1    nf 1 role pmos}
lappend devices {name pmos_mirror_w16_l1     model sky130_fd_pr__pfet_01v8_lvt w 16   l 1    nf 1 role pmos}
lappend devices {name pmos_mirror_w16_l8     model sky130_fd_pr__pfet_01v8_lvt w 16   l 8    nf 1 role pmos}
lappend devices {name pmos_mirror_w32_l8     model sky130_fd_pr__pfet_01v8_lvt w 32   l 8    nf 1 role pmos}
lappend devices {name pmos_mirror_w64_l8     model sky130_fd_pr__pfet_01v8_lvt w 64   l 8    nf 1 role pmos}
lappend devices {name pmos_mirror_w96_l8     model sky130_fd_pr__pfet_01v8_lvt w 96   l 8    nf 1 role pmos}
lappend devices {name pmos_mirror_w128_l8    model sky130_fd_pr__pfet_01v8_lvt w 128  l 8    nf 1 role pmos}
lappend devices {name pmos_mirror_w16_l2     model sky130_fd_pr__pfet_01v8_lvt w 16   l 2    nf 1 role pmos batch 2}
lappend devices {name pmos_mirror_w32_l2     model sky130_fd_pr__pfet_01v8_lvt w 32   l 2    nf 1 role pmos batch 2}
lappend devices {name pmos_mirror_w64_l2     model sky130_fd_pr__pfet_01v8_lvt w 64   l 2    nf 1 role pmos batch 2}
lappend devices {name pmos_mirror_w128_l2    model sky130_fd_pr__pfet_01v8_lvt w 128  l 2    nf 1 role pmos batch 2}
lappend devices {name pmos_mirror_w16_l4     model sky130_fd_pr__pfet_01v8_lvt w 16   l 4    nf 1 role pmos batch 2}
lappend devices {name pmos_mirror_w32_l4     model sky130_fd_pr__pfet_01v8_lvt w 32   l 4    nf 1 role pmos batch 2}
lappend devices {name pmos_mirror_w64_l4     model sky130_fd_pr__pfet_01v8_lvt w 64   l 4    nf 1 role pmos batch 2}
lappend devices {name pmos_mirror_w128_l4    model sky130_fd_pr__pfet_01v8_lvt w 128  l 4    nf 1 role pmos batch 2}
lappend devices {name pmos_plan_w4_l2        model sky130_fd_pr__pfet_01v8_lvt w 4    l 2    nf 1 role pmos}

# Add the native cascodes
lappend devices {name native_w2_l0p5         model sky130_fd_pr__nfet_03v3_nvt w 2    l 0.5  nf 1 role native}
lappend devices {name native_w4_l0p5         model sky130_fd_pr__nfet_03v3_nvt w 4    l 0.5  nf 1 role native}
lappend devices {name native_w2_l0p9         model sky130_fd_pr__nfet_03v3_nvt w 2    l 0.9  nf 1 role native}
lappend devices {name native_w4_l0p9         model sky130_fd_pr__nfet_03v3_nvt w 4    l 0.9  nf 1 role native}

# Add the diode references
lappend devices {name nref_lvt_w4_l1         model sky130_fd_pr__nfet_01v8_lvt w 4    l 1    nf 1 role nmos}
lappend devices {name nref_lvt_w10_l1        model sky130_fd_pr__nfet_01v8_lvt w 10   l 1    nf 1 role nmos}
lappend devices {name nref_lvt_w16_l1        model sky130_fd_pr__nfet_01v8_lvt w 16   l 1    nf 1 role nmos}
lappend devices {name nref_w1_l1             model sky130_fd_pr__nfet_01v8     w 1    l 1    nf 1 role nmos}
lappend devices {name nref_lvt_w24_l1        model sky130_fd_pr__nfet_01v8_lvt w 24   l 1    nf 1 role nmos}
lappend devices {name nref_lvt_w32_l1        model sky130_fd_pr__nfet_01v8_lvt w 32   l 1    nf 1 role nmos}
lappend devices {name nref_w2_l1             model sky130_fd_pr__nfet_01v8     w 2    l 1    nf 1 role nmos}
lappend devices {name nref_w3_l1             model sky130_fd_pr__nfet_01v8     w 3    l 1    nf 1 role nmos}
lappend devices {name nref_w4_l1             model sky130_fd_pr__nfet_01v8     w 4    l 1    nf 1 role nmos}
lappend devices {name nref_w10_l1            model sky130_fd_pr__nfet_01v8     w 10   l 1    nf 1 role nmos}

# Add the threshold inverter devices
lappend devices {name inverter_n_w1_l0p35    model sky130_fd_pr__nfet_01v8_lvt w 1    l 0.35 nf 1 role nmos}
lappend devices {name inverter_p_w1_l0p35    model sky130_fd_pr__pfet_01v8_lvt w 1    l 0.35 nf 1 role pmos}
lappend devices {name inverter_n_w0p42_l0p35 model sky130_fd_pr__nfet_01v8_lvt w 0.42 l 0.35 nf 1 role nmos}
lappend devices {name inverter_p_w0p42_l0p35 model sky130_fd_pr__pfet_01v8_lvt w 0.42 l 0.35 nf 1 role pmos}
lappend devices {name latch_p_w0p84_l0p35    model sky130_fd_pr__pfet_01v8_lvt w 0.84 l 0.35 nf 1 role pmos}
lappend devices {name inverter_n_w0p42_l1    model sky130_fd_pr__nfet_01v8_lvt w 0.42 l 1    nf 1 role nmos}
lappend devices {name inverter_p_w0p42_l1    model sky130_fd_pr__pfet_01v8_lvt w 0.42 l 1    nf 1 role pmos}

# Add the switches and supply cuts
lappend devices {name switch_n_w1_l0p15      model sky130_fd_pr__nfet_01v8     w 1    l 0.15 nf 1 role nmos}
lappend devices {name switch_n_w1_l1         model sky130_fd_pr__nfet_01v8     w 1    l 1    nf 1 role nmos}
lappend devices {name switch_p_w1_l0p15      model sky130_fd_pr__pfet_01v8     w 1    l 0.15 nf 1 role pmos}
lappend devices {name switch_p_w2_l1         model sky130_fd_pr__pfet_01v8     w 2    l 1    nf 1 role pmos}
lappend devices {name switch_n_w0p42_l0p5    model sky130_fd_pr__nfet_01v8     w 0.42 l 0.5  nf 1 role nmos}
lappend devices {name switch_p_lvt_w2_l1     model sky130_fd_pr__pfet_01v8_lvt w 2    l 1    nf 1 role pmos}
lappend devices {name switch_p_lvt_w4_l1     model sky130_fd_pr__pfet_01v8_lvt w 4    l 1    nf 1 role pmos batch 2}
lappend devices {name switch_p_lvt_w8_l1     model sky130_fd_pr__pfet_01v8_lvt w 8    l 1    nf 1 role pmos batch 2}
lappend devices {name switch_p_lvt_w16_l1    model sky130_fd_pr__pfet_01v8_lvt w 16   l 1    nf 1 role pmos batch 2}
lappend devices {name logic_p_lvt_w1_l1      model sky130_fd_pr__pfet_01v8_lvt w 1    l 1    nf 1 role pmos}
lappend devices {name cut_p_w16_l1           model sky130_fd_pr__pfet_01v8_lvt w 16   l 1    nf 1 role pmos}
lappend devices {name cut_p_w8_l1            model sky130_fd_pr__pfet_01v8_lvt w 8    l 1    nf 1 role pmos}
lappend devices {name cut_p_w0p84_l0p35      model sky130_fd_pr__pfet_01v8_lvt w 0.84 l 0.35 nf 1 role pmos}
lappend devices {name cut_p_w0p84_l1         model sky130_fd_pr__pfet_01v8_lvt w 0.84 l 1    nf 1 role pmos}

# Add the timing capacitor
lappend devices {name mim_w22_l22            model sky130_fd_pr__cap_mim_m3_1  w 22   l 22   nf 1 role mim}

# Add the Schmitt threshold stage
#
# The stage is an NMOS stack of two w by l devices with a feedback NMOS of
# width feedback from the rail to the middle node, and a w by l PMOS pull-up.
# It drives a w by l inverter as its load, and is run in a trip point deck
# of its own at every corner and temperature.
lappend devices {name schmitt_w0p84          model sky130_fd_pr__nfet_01v8_lvt w 0.84 l 0.35 nf 1 role schmitt feedback 0.42 pmos_model sky130_fd_pr__pfet_01v8_lvt}

# Add the ring clock's starving devices, stage switches and enable pull-up
lappend devices {name starve_n_w0p42_l20     model sky130_fd_pr__nfet_01v8_lvt w 0.42 l 20   nf 1 role nstarve batch 3}
lappend devices {name starve_p_w0p42_l20     model sky130_fd_pr__pfet_01v8_lvt w 0.42 l 20   nf 1 role pstarve batch 3}
lappend devices {name ring_n_w0p84_l1        model sky130_fd_pr__nfet_01v8_lvt w 0.84 l 1    nf 1 role nswitch batch 3}
lappend devices {name enable_p_w1_l0p5       model sky130_fd_pr__pfet_01v8     w 1    l 0.5  nf 1 role pswitch batch 3}

# Add the latch and gain stage PMOS at their drawn widths
#
# The lvt PMOS leakage at L 0.35 um is far from proportional to width (0.42,
# 0.84 and 1 um leak about the same), and these devices carry most of the
# power-down current, so the leakage sum reads them at their own widths.
lappend devices {name latch_p_w2p52_l0p35    model sky130_fd_pr__pfet_01v8_lvt w 2.52 l 0.35 nf 1 role pswitch batch 4}
lappend devices {name gain_p_w1p26_l0p35     model sky130_fd_pr__pfet_01v8_lvt w 1.26 l 0.35 nf 1 role pswitch batch 4}
