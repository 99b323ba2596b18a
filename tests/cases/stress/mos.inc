* stand-ins for the kit's MOS subcircuits, high-ohmic so that they load nothing
.subckt sg13_lv_nmos d g s b w=1u l=0.13u ng=1
rds d s 1g
rgs g s 1g
rbs b s 1g
.ends sg13_lv_nmos

.subckt sg13_lv_pmos d g s b w=1u l=0.13u ng=1
rds d s 1g
rgs g s 1g
rbs b s 1g
.ends sg13_lv_pmos
