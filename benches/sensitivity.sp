Velqa balance sensitivity of the whole LNA, one step at a time
.include harness.sp
.param iref_start=50u iref_delay=0 lo_high={vdd}

* antenna source
Vemf emf 0 dc 0 ac 1
Rs emf rfin 50

* power-up
Vpd pdd 0 0

* step elements, all zero at the nominal
* They reach the core only through labelled nets and ports, so the bench runs
* unchanged on the extracted core, whose devices are renumbered. A net that the
* core lacks leaves its element with no DC path, and the operating point fails.
Cstep_cx xdut.xcore.x0 xdut.g1 0
Cstep_cex1 xdut.g1 xdut.s1 0
Cstep_x1 xdut.xcore.x1 0 0
Cstep_x0 xdut.xcore.x0 0 0
Istep_vcas 0 xdut.vcas dc 0

.control
set num_threads=1

* tt values of Cx (20 um square) and Cex1 (18 um square) from the cap_cmim model
let cx_tt = 603.2f
let cex1_tt = 488.88f

* nominal Lg1 and Ls1, with their series loss
let lg1_l = @l.xdut.xlg1.l1[inductance]
let lg1_r = @r.xdut.xlg1.r1[resistance]
let ls1_l = @l.xdut.xls1.l1[inductance]
let ls1_r = @r.xdut.xls1.r1[resistance]

* step table, one entry a step in the order of the names below
let cx_add = 0*vector(13)
let cex1_add = 0*vector(13)
let lg1_scale = 1 + 0*vector(13)
let ls1_add = 0*vector(13)
let vcas_current = 0*vector(13)
let x1_add = 0*vector(13)
let x0_add = 0*vector(13)

* Cx -5% and +5%, Cex1 -5.5%
let cx_add[1] = -0.05*cx_tt
let cx_add[2] = 0.05*cx_tt
let cex1_add[3] = -0.055*cex1_tt

* Lg1 -1.6% and -3.2%, Ls1 -0.1 nH and +0.1 nH
let lg1_scale[4] = 0.984
let lg1_scale[5] = 0.968
let ls1_add[6] = -0.1n
let ls1_add[7] = 0.1n

* vcas about 0.1 V down and up at tt
let vcas_current[8] = -5.7u
let vcas_current[9] = 8.4u

* extra wiring on x1 and x0
let x1_add[10] = 20f
let x1_add[11] = 40f
let x0_add[12] = 40f

* apply each step alone and measure over the band
* Inductor loss is scaled with the inductance, so Q stays that of the cell.
let i = 0
foreach step nominal cx_minus_5pct cx_plus_5pct cex1_minus_5p5pct lg1_minus_1p6pct lg1_minus_3p2pct ls1_minus_100ph ls1_plus_100ph vcas_down vcas_up x1_plus_20ff x1_plus_40ff x0_plus_40ff
  setplot const
  let ls1_new = ls1_l + ls1_add[i]
  alter cstep_cx = cx_add[i]
  alter cstep_cex1 = cex1_add[i]
  alter l.xdut.xlg1.l1 = lg1_l*lg1_scale[i]
  alter r.xdut.xlg1.r1 = lg1_r*lg1_scale[i]
  alter l.xdut.xls1.l1 = ls1_new
  alter r.xdut.xls1.r1 = ls1_r*ls1_new/ls1_l
  alter istep_vcas dc = vcas_current[i]
  alter cstep_x1 = x1_add[i]
  alter cstep_x0 = x0_add[i]

  op
  let vcas_v = v(xdut.vcas)
  if (i = 0) | (vcas_current[i] <> 0)
    echo {$step}_vcas_v = $&vcas_v
  end

  ac lin 22 2.4e9 2.4835e9
  let vdm = v(outp) - v(outn)
  let vcm = (v(outp) + v(outn))/2
  let gain_min_db = vecmin(db(vdm/v(rfin)))
  let balance_max_db = vecmax(db(vcm/vdm))
  echo {$step}_gain_min_db = $&gain_min_db
  echo {$step}_balance_max_db = $&balance_max_db

  setplot const
  let i = i + 1
end
.endc
.end
