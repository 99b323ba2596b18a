* fbnet: capacitive feedback of gain 10 with rhigh DC path
.subckt fbnet inp inn gp gn outp outn vss

* Cin, ten 1 pF units each side
xcip1 inp gp cap_cmim w=25.82u l=25.82u
xcip2 inp gp cap_cmim w=25.82u l=25.82u
xcip3 inp gp cap_cmim w=25.82u l=25.82u
xcip4 inp gp cap_cmim w=25.82u l=25.82u
xcip5 inp gp cap_cmim w=25.82u l=25.82u
xcip6 inp gp cap_cmim w=25.82u l=25.82u
xcip7 inp gp cap_cmim w=25.82u l=25.82u
xcip8 inp gp cap_cmim w=25.82u l=25.82u
xcip9 inp gp cap_cmim w=25.82u l=25.82u
xcip10 inp gp cap_cmim w=25.82u l=25.82u
xcin1 inn gn cap_cmim w=25.82u l=25.82u
xcin2 inn gn cap_cmim w=25.82u l=25.82u
xcin3 inn gn cap_cmim w=25.82u l=25.82u
xcin4 inn gn cap_cmim w=25.82u l=25.82u
xcin5 inn gn cap_cmim w=25.82u l=25.82u
xcin6 inn gn cap_cmim w=25.82u l=25.82u
xcin7 inn gn cap_cmim w=25.82u l=25.82u
xcin8 inn gn cap_cmim w=25.82u l=25.82u
xcin9 inn gn cap_cmim w=25.82u l=25.82u
xcin10 inn gn cap_cmim w=25.82u l=25.82u

* Cf, one unit each side
xcfp outp gp cap_cmim w=25.82u l=25.82u
xcfn outn gn cap_cmim w=25.82u l=25.82u

* Rf, 2.3 MOhm at tt for a 67 kHz corner with Cf, 42 to 123 kHz over the corners
xrfp outp gp vss rhigh w=0.5u l=710u
xrfn outn gn vss rhigh w=0.5u l=710u

* estimated wire loads
cwgp gp vss 10f
cwgn gn vss 10f
.ends fbnet
