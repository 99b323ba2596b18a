* titlna operating point: currents at node x, output headroom, CMFB strength and Cp
.include spice/pdctl.spice
.include spice/core.spice
.include benches/fixture.inc
vsup sup 0 dc {vdd}
.param neigh_ac=0 rm_noisy=1
iref vdd irefpin dc 10u
* core with probes in its gate leads
xcore gpo gno outp outn outp outn vbhead vbpc vbtail vdd 0 core
.include benches/periphery.inc

* gate current probes
vgp gp gpo dc 0
vgn gn gno dc 0

* transducer source
vtx m3 inn dc 0 ac 1

.options method=gear reltol=1e-4 klu
.control
set num_threads=1
op

* node x branch currents, p side
let i_head_ua = @n.xcore.xota.xmh.nsg13_lv_pmos[ids]*1e6
let i_inp_ua = @n.xcore.xota.xmpp.nsg13_lv_pmos[ids]*1e6
let i_inn_ua = @n.xcore.xota.xmnp.nsg13_lv_nmos[ids]*1e6
let i_md_ua = @n.xcore.xota.xmdp.nsg13_lv_nmos[ids]*1e6
let i_cc_ua = @n.xcore.xota.xmcp.nsg13_lv_nmos[ids]*1e6
let x_balance_ua = i_inp_ua-i_inn_ua-i_md_ua-i_cc_ua
let i_out_ua = @n.xcore.xota.xmop.nsg13_lv_nmos[ids]*1e6
let i_pullup_ua = @n.xcore.xota.xmup.nsg13_lv_pmos[ids]*1e6
let i_sink_ua = @n.xcore.xota.xmsp.nsg13_lv_nmos[ids]*1e6
let i_replica_ua = @n.xcore.xreplica.xmh.nsg13_lv_pmos[ids]*1e6
let i_cmfb_tail_ua = @n.xcore.xcmfb.xmt.nsg13_lv_pmos[ids]*1e6
let i_supply_ua = (v(grid)-v(vdd))*1e6

* voltages and headroom; the output swings 0.1 V below rest at 400 mVpp differential
let vtrip_v = v(xcore.vtrip)
let vout_v = v(outp)
let vhead_v = v(xcore.xota.head)
let head_vsd_v = v(vdd)-v(xcore.xota.head)
let out_margin_v = v(outp)-0.1-@n.xcore.xota.xmop.nsg13_lv_nmos[vdss]

* headroom over vdsat of the head, the CMFB tails and the output cascode
let head_margin_v = head_vsd_v-abs(@n.xcore.xota.xmh.nsg13_lv_pmos[vdss])
let tail_margin_v = v(vdd)-v(xcore.xcmfb.tail)-abs(@n.xcore.xcmfb.xmt.nsg13_lv_pmos[vdss])
let slow_tail_margin_v = v(vdd)-v(xcore.xcmfb.tails)-abs(@n.xcore.xcmfb.xms.nsg13_lv_pmos[vdss])
let pullup_margin_v = v(vdd)-v(xcore.xota.pcp)-abs(@n.xcore.xota.xmup.nsg13_lv_pmos[vdss])
let cascode_margin_v = v(xcore.xota.pcp)-v(outp)-abs(@n.xcore.xota.xmcap.nsg13_lv_pmos[vdss])
let r_boost = @n.xcore.xota.xmcp.nsg13_lv_nmos[gm]/@n.xcore.xota.xmdp.nsg13_lv_nmos[gm]

* positive common-mode transconductance G+ and the CMFB's, from the devices' small-signal values
let gm_n = @n.xcore.xota.xmnp.nsg13_lv_nmos[gm]
let gm_md = @n.xcore.xota.xmdp.nsg13_lv_nmos[gm]
let gm_cc = @n.xcore.xota.xmcp.nsg13_lv_nmos[gm]
let gm_o = @n.xcore.xota.xmop.nsg13_lv_nmos[gm]
let gplus_ms = gm_o*gm_n/(gm_md+gm_cc)*1e3
let gm1 = @n.xcore.xcmfb.xm1.nsg13_lv_pmos[gm]
let gm2 = @n.xcore.xcmfb.xm2.nsg13_lv_pmos[gm]
let gpair = gm1*gm2/(gm1+gm2)
let gcmn = @n.xcore.xcmfb.xm4.nsg13_lv_pmos[gds]+@n.xcore.xcmfb.xmb4.nsg13_lv_nmos[gds]
let gcmfb_fast = 4*gpair
let gcmfb_slow = @n.xcore.xcmfb.xm3.nsg13_lv_pmos[gm]*@n.xcore.xota.xmsp.nsg13_lv_nmos[gm]/gcmn
let gcmfb_fast_ms = gcmfb_fast*1e3
let gcmfb_ms = (gcmfb_fast+gcmfb_slow)*1e3
let gcmfb_over_gplus = gcmfb_ms/gplus_ms

print i_head_ua i_inp_ua i_inn_ua i_md_ua i_cc_ua x_balance_ua i_out_ua i_pullup_ua i_sink_ua i_replica_ua i_cmfb_tail_ua i_supply_ua
print vtrip_v vout_v vhead_v head_vsd_v head_margin_v tail_margin_v slow_tail_margin_v pullup_margin_v cascode_margin_v out_margin_v r_boost gplus_ms gcmfb_fast_ms gcmfb_ms gcmfb_over_gplus

* OTA input capacitance per side, Miller included, from the gate current at 2 MHz
ac lin 1 2e6 2e6
let yg = (i(vgp)-i(vgn))/(v(gp)-v(gn))
let cp_pf = imag(yg)/(2*pi*2e6)*1e12
print cp_pf
.endc
.end
