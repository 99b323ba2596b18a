* titlna operating point
.include spice/core.spice
.include spice/lna.spice
.include benches/fixture.inc
vsup sup 0 dc {vdd}
.param neigh_ac=0
iref vdd irefpin dc 10u
xlna inp inn outp outn irefpin vdd 0 lna
rm inp m1 200
lm m1 m2 127u
cm m2 m3 49.7p
vtx m3 inn dc 0
.options method=gear reltol=1e-4
.control
set num_threads=1
op
print v(outp) v(outn) v(xlna.gp) v(xlna.gn) v(xlna.xcore.vtrip) v(xlna.xcore.xota.head) v(xlna.xcore.xota.xp) v(xlna.xcore.xota.xn)
print v(xlna.xcore.cmc) v(xlna.xcore.cmn) v(xlna.vbhead) v(xlna.vbpc) v(xlna.vbtail) v(xlna.xcore.xcmfb.sense) v(xlna.xcore.xcmfb.tail) v(xlna.xcore.xota.pcp)
print @n.xlna.xcore.xota.xmh.nsg13_lv_pmos[ids] @n.xlna.xcore.xota.xmpp.nsg13_lv_pmos[ids] @n.xlna.xcore.xota.xmnp.nsg13_lv_nmos[ids] @n.xlna.xcore.xota.xmdp.nsg13_lv_nmos[ids] @n.xlna.xcore.xota.xmcp.nsg13_lv_nmos[ids]
print @n.xlna.xcore.xota.xmop.nsg13_lv_nmos[ids] @n.xlna.xcore.xota.xmup.nsg13_lv_pmos[ids] @n.xlna.xcore.xota.xmsp.nsg13_lv_nmos[ids] @n.xlna.xcore.xreplica.xmh.nsg13_lv_pmos[ids]
print @n.xlna.xcore.xcmfb.xmt.nsg13_lv_pmos[ids] @n.xlna.xcore.xcmfb.xmc.nsg13_lv_nmos[ids] @n.xlna.xbias.xph.nsg13_lv_pmos[ids] @n.xlna.xbias.xpc.nsg13_lv_pmos[ids]
print @n.xlna.xcore.xota.xmop.nsg13_lv_nmos[vdss] @n.xlna.xcore.xota.xmpp.nsg13_lv_pmos[gm] @n.xlna.xcore.xota.xmnp.nsg13_lv_nmos[gm] @n.xlna.xcore.xota.xmdp.nsg13_lv_nmos[gm] @n.xlna.xcore.xota.xmcp.nsg13_lv_nmos[gm]
print i(vsup)
.endc
.end
