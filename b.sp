.control
alter vcode dc = 28
op
print @n.xtop.xtop.xcore.xmn.nsg13_lv_nmos[vdss] @n.xtop.xtop.xcore.xmn.nsg13_lv_nmos[vds] @n.xtop.xtop.xcore.xmc.nsg13_lv_nmos[vdss] @n.xtop.xtop.xcore.xmc.nsg13_lv_nmos[vds] @n.xtop.xtop.xcore.xmc.nsg13_lv_nmos[vsat]
.endc
.end
