parity of the primitives and their kit pcell twins
* written by benches/parity_deck.py from tests/cases/primitives.toml; run it again after the cases change

vsupply supply 0 dc {vdd}

* nmos: point 1 in saturation at vgs = vdd/2 and vds = vdd, point 2 linear at vgs = vdd and vds = 0.1 V
vgate_nmos gate_nmos 0 dc {vdd/2} ac 1
vdrain_nmos drain_nmos 0 dc {vdd}

* pmos: the same magnitudes, with source and bulk at vdd
vgate_pmos gate_pmos 0 dc {vdd/2} ac 1
vdrain_pmos drain_pmos 0 dc 0

xnmos_hv_min d_nmos_hv_min g_nmos_hv_min 0 0 nmos_hv_min
vd_nmos_hv_min drain_nmos d_nmos_hv_min 0
vg_nmos_hv_min gate_nmos g_nmos_hv_min 0
xtwin_nmos_hv_min d_twin_nmos_hv_min g_twin_nmos_hv_min 0 0 twin_nmos_hv_min
vd_twin_nmos_hv_min drain_nmos d_twin_nmos_hv_min 0
vg_twin_nmos_hv_min gate_nmos g_twin_nmos_hv_min 0

xnmos_hv_mid d_nmos_hv_mid g_nmos_hv_mid 0 0 nmos_hv_mid
vd_nmos_hv_mid drain_nmos d_nmos_hv_mid 0
vg_nmos_hv_mid gate_nmos g_nmos_hv_mid 0
xtwin_nmos_hv_mid d_twin_nmos_hv_mid g_twin_nmos_hv_mid 0 0 twin_nmos_hv_mid
vd_twin_nmos_hv_mid drain_nmos d_twin_nmos_hv_mid 0
vg_twin_nmos_hv_mid gate_nmos g_twin_nmos_hv_mid 0

xnmos_hv_large d_nmos_hv_large g_nmos_hv_large 0 0 nmos_hv_large
vd_nmos_hv_large drain_nmos d_nmos_hv_large 0
vg_nmos_hv_large gate_nmos g_nmos_hv_large 0
xtwin_nmos_hv_large d_twin_nmos_hv_large g_twin_nmos_hv_large 0 0 twin_nmos_hv_large
vd_twin_nmos_hv_large drain_nmos d_twin_nmos_hv_large 0
vg_twin_nmos_hv_large gate_nmos g_twin_nmos_hv_large 0

xpmos_hv_min d_pmos_hv_min g_pmos_hv_min supply supply pmos_hv_min
vd_pmos_hv_min drain_pmos d_pmos_hv_min 0
vg_pmos_hv_min gate_pmos g_pmos_hv_min 0
xtwin_pmos_hv_min d_twin_pmos_hv_min g_twin_pmos_hv_min supply supply twin_pmos_hv_min
vd_twin_pmos_hv_min drain_pmos d_twin_pmos_hv_min 0
vg_twin_pmos_hv_min gate_pmos g_twin_pmos_hv_min 0

xpmos_hv_mid d_pmos_hv_mid g_pmos_hv_mid supply supply pmos_hv_mid
vd_pmos_hv_mid drain_pmos d_pmos_hv_mid 0
vg_pmos_hv_mid gate_pmos g_pmos_hv_mid 0
xtwin_pmos_hv_mid d_twin_pmos_hv_mid g_twin_pmos_hv_mid supply supply twin_pmos_hv_mid
vd_twin_pmos_hv_mid drain_pmos d_twin_pmos_hv_mid 0
vg_twin_pmos_hv_mid gate_pmos g_twin_pmos_hv_mid 0

xpmos_hv_large d_pmos_hv_large g_pmos_hv_large supply supply pmos_hv_large
vd_pmos_hv_large drain_pmos d_pmos_hv_large 0
vg_pmos_hv_large gate_pmos g_pmos_hv_large 0
xtwin_pmos_hv_large d_twin_pmos_hv_large g_twin_pmos_hv_large supply supply twin_pmos_hv_large
vd_twin_pmos_hv_large drain_pmos d_twin_pmos_hv_large 0
vg_twin_pmos_hv_large gate_pmos g_twin_pmos_hv_large 0

.control
set num_threads=1

* bias point 1
op
write parity_op_1.raw
let supply_volts = v(supply)
set supply = $&supply_volts
* capacitance is imag(i)/(2 pi f) of the current from a 1 V ac drive
ac lin 1 1meg 1meg
write parity_ac_1.raw

* bias point 2
alter vgate_nmos dc = $supply
alter vdrain_nmos dc = 0.1
alter vgate_pmos dc = 0
alter vdrain_pmos dc = $supply - 0.1
op
write parity_op_2.raw
ac lin 1 1meg 1meg
write parity_ac_2.raw
.endc
.end
