gm/ID tables of sg13_hv_nmos and sg13_hv_pmos at vds = 0.6 V

.param lval=0.5u

* second device of each type 10 mV higher in vds gives gds
vgn gn 0 0
vdn dn 0 0.6
vdn2 dn2 0 0.61
xn dn gn 0 0 sg13_hv_nmos w=10u l={lval} ng=1
xn2 dn2 gn 0 0 sg13_hv_nmos w=10u l={lval} ng=1
vdp dp 0 -0.6
vdp2 dp2 0 -0.61
xp dp gp 0 0 sg13_hv_pmos w=10u l={lval} ng=1
xp2 dp2 gp 0 0 sg13_hv_pmos w=10u l={lval} ng=1
egp gp 0 gn 0 -1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach lv 0.5 1 2
  alterparam lval = {$lv}u
  reset
  dc vgn 0 2.5 10m
  let vgs = v(gn)
  let l_um = vgs * 0 + $lv
  let id_n = -i(vdn)
  let gm_n = real(deriv(id_n, vgs))
  let gds_n = (-i(vdn2) - id_n) / 10m
  let id_p = i(vdp)
  let gm_p = real(deriv(id_p, vgs))
  let gds_p = (i(vdp2) - id_p) / 10m
  wrdata table_l$lv l_um id_n gm_n gds_n id_p gm_p gds_p
end
.endc
.end
