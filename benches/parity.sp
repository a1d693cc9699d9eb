parity of the primitives and their kit pcell twins
* written by benches/parity_deck.py from tests/cases/primitives.toml; run it again after the cases change

vsupply supply 0 dc {vdd}

* nmos: point 1 in saturation at vgs = vdd/2 and vds = vdd, point 2 linear at vgs = vdd and vds = 0.1 V
vgate_nmos gate_nmos 0 dc {vdd/2} ac 1
vdrain_nmos drain_nmos 0 dc {vdd}

* pmos: the same magnitudes, with source and bulk at vdd
vgate_pmos gate_pmos 0 dc {vdd/2} ac 1
vdrain_pmos drain_pmos 0 dc 0

* rppd: 0.1 V from PLUS to MINUS, B grounded
vresistor resistor 0 dc 0.1

* cmim: top plate driven and the current read at the bottom plate, which leaves out the plate to substrate
vtop_plate top_plate 0 dc 0 ac 1

* varactor: W at vdd, v(G, W) = -1.5 V (inversion plateau) at point 1 and -0.45 V (minimum) at point 2
vvaractor varactor_gate 0 dc {vdd-1.5} ac 1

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

xrppd_min plus_rppd_min 0 0 rppd_min
vplus_rppd_min resistor plus_rppd_min 0
xtwin_rppd_min plus_twin_rppd_min 0 0 twin_rppd_min
vplus_twin_rppd_min resistor plus_twin_rppd_min 0

xrppd_mid plus_rppd_mid 0 0 rppd_mid
vplus_rppd_mid resistor plus_rppd_mid 0
xtwin_rppd_mid plus_twin_rppd_mid 0 0 twin_rppd_mid
vplus_twin_rppd_mid resistor plus_twin_rppd_mid 0

xrppd_large plus_rppd_large 0 0 rppd_large
vplus_rppd_large resistor plus_rppd_large 0
xtwin_rppd_large plus_twin_rppd_large 0 0 twin_rppd_large
vplus_twin_rppd_large resistor plus_twin_rppd_large 0

xcmim_min top_plate minus_cmim_min 0 cmim_min
vminus_cmim_min minus_cmim_min 0 0
xtwin_cmim_min top_plate minus_twin_cmim_min 0 twin_cmim_min
vminus_twin_cmim_min minus_twin_cmim_min 0 0

xcmim_mid top_plate minus_cmim_mid 0 cmim_mid
vminus_cmim_mid minus_cmim_mid 0 0
xtwin_cmim_mid top_plate minus_twin_cmim_mid 0 twin_cmim_mid
vminus_twin_cmim_mid minus_twin_cmim_mid 0 0

xcmim_large top_plate minus_cmim_large 0 cmim_large
vminus_cmim_large minus_cmim_large 0 0
xtwin_cmim_large top_plate minus_twin_cmim_large 0 twin_cmim_large
vminus_twin_cmim_large minus_twin_cmim_large 0 0

xcmim_long top_plate minus_cmim_long 0 cmim_long
vminus_cmim_long minus_cmim_long 0 0
xtwin_cmim_long top_plate minus_twin_cmim_long 0 twin_cmim_long
vminus_twin_cmim_long minus_twin_cmim_long 0 0

xvar_min varactor_gate w_var_min var_min
vw_var_min w_var_min supply 0
xtwin_var_min varactor_gate w_twin_var_min twin_var_min
vw_twin_var_min w_twin_var_min supply 0

xvar_mid varactor_gate w_var_mid var_mid
vw_var_mid w_var_mid supply 0
xtwin_var_mid varactor_gate w_twin_var_mid twin_var_mid
vw_twin_var_mid w_twin_var_mid supply 0

xvar_large varactor_gate w_var_large var_large
vw_var_large w_var_large supply 0
xtwin_var_large varactor_gate w_twin_var_large twin_var_large
vw_twin_var_large w_twin_var_large supply 0

xvar_strap varactor_gate w_var_strap var_strap
vw_var_strap w_var_strap supply 0
xtwin_var_strap varactor_gate w_twin_var_strap twin_var_strap
vw_twin_var_strap w_twin_var_strap supply 0

xvar_tie_inside varactor_gate w_var_tie_inside var_tie_inside
vw_var_tie_inside w_var_tie_inside supply 0
xtwin_var_tie_inside varactor_gate w_twin_var_tie_inside twin_var_tie_inside
vw_twin_var_tie_inside w_twin_var_tie_inside supply 0

xvar_tie_past varactor_gate w_var_tie_past var_tie_past
vw_var_tie_past w_var_tie_past supply 0
xtwin_var_tie_past varactor_gate w_twin_var_tie_past twin_var_tie_past
vw_twin_var_tie_past w_twin_var_tie_past supply 0

xvar_wide varactor_gate w_var_wide var_wide
vw_var_wide w_var_wide supply 0
xtwin_var_wide varactor_gate w_twin_var_wide twin_var_wide
vw_twin_var_wide w_twin_var_wide supply 0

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
alter vvaractor dc = $supply - 0.45
op
write parity_op_2.raw
ac lin 1 1meg 1meg
write parity_ac_2.raw
.endc
.end
