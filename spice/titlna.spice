* titlna: two receive channels on one reference, channel A at 20 dB and channel B at 20 or 32 dB
.subckt titlna inp_a inn_a outp_a outn_a inp_b inn_b outp_b outn_b g32_b pd_a pd_b blank_a blank_b iref vdd vss

xref iref iref_a iref_b pd_a pd_b vdd vss bref

* channel A
xpda pd_a blank_a blanki_a gp_a gn_a outp_a outn_a vbhead_a vbpc_a vbtail_a vddblank_a vdd vss pdctl
xa inp_a inn_a outp_a outn_a blanki_a iref_a vdd vss gp_a gn_a vbhead_a vbpc_a vbtail_a vddblank_a lna

* channel B
xpdb pd_b blank_b blanki_b gp_b gn_b outp_b outn_b vbhead_b vbpc_b vbtail_b vddblank_b vdd vss pdctl
xb inp_b inn_b outp_b outn_b blanki_b g32_b iref_b vdd vss gp_b gn_b vbhead_b vbpc_b vbtail_b vddblank_b lna_b
.ends titlna
