poplar-sense tia_op: operating point of the body-driven pair and the load, dark and full scale
.include cells/poplar.spice
.include benches/fixture.inc
ipd   vdd in dc 3u
cpd   in vdd 2p
xtop  vdd 0 in out ref ibias clk rst_n b0 b1 b2 b3 b4 b5 cmp en poplar
cl    out 0 0.5p
clr   ref 0 0.5p
.include benches/search.ctl

.control
* device probes: schematic runs only, since extraction renumbers the devices
op
let ma_id_ua = 1e6 * @n.xtop.xtop.xcore.xma.nsg13_lv_pmos[ids]
let ma_gm_ms = 1e3 * @n.xtop.xtop.xcore.xma.nsg13_lv_pmos[gm]
let ma_gmb_ms = 1e3 * @n.xtop.xtop.xcore.xma.nsg13_lv_pmos[gmb]
let mb_gm_ms = 1e3 * @n.xtop.xtop.xcore.xmb.nsg13_lv_pmos[gm]
let mb_gmb_ms = 1e3 * @n.xtop.xtop.xcore.xmb.nsg13_lv_pmos[gmb]
let mb_vsd_v = @n.xtop.xtop.xcore.xmb.nsg13_lv_pmos[vds]
echo "ma_id_ua = $&ma_id_ua"
echo "ma_gm_ms = $&ma_gm_ms"
echo "ma_gmb_ms = $&ma_gmb_ms"
echo "mb_gm_ms = $&mb_gm_ms"
echo "mb_gmb_ms = $&mb_gmb_ms"
echo "mb_vsd_v = $&mb_vsd_v"
alter ipd dc = 33u
op
let m1 = @n.xtop.xtop.xcore.xmn.nsg13_lv_nmos[vds] - @n.xtop.xtop.xcore.xmn.nsg13_lv_nmos[vdss]
let m2 = @n.xtop.xtop.xcore.xmc.nsg13_lv_nmos[vds] - @n.xtop.xtop.xcore.xmc.nsg13_lv_nmos[vdss]
let lm = 1e3 * min(m1, m2)
echo "load_margin_fs_mv = $&lm"
.endc
.end
