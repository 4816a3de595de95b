Yerdar stage transistors, noise parameters and fT
*==============================================================================
* device.sp  npn13G2 of each stage alone at 76.5 GHz
*==============================================================================
* Each stage's npn13G2 at its emitter count and collector current times ptat
* (stage1_n, stage1_ic, stage2_n and stage2_ic of yerdar_params), both at
* Vce = 1.15 V with a grounded emitter. Every L and C
* here is an ideal bench fixture. The 1 H chokes are open and the 1 F
* capacitors shorted at every frequency used.

.include ../cells/yerdar_params.spice

.param vce = 1.15

*------------------------------------------------------------------------------
* Bias
*------------------------------------------------------------------------------
vbase1   vbase1  0        0.6
vbase2   vbase2  0        0.6
vcol     vcol    0        {vce}
vptat    ptat    0        {ptat}
vtarget1 target1 0        {stage1_ic*ptat}
vtarget2 target2 0        {stage2_ic*ptat}
btemp    temp    0        v=temper

*------------------------------------------------------------------------------
* Source-pull, stage 1
*------------------------------------------------------------------------------
* The source resistor sits at 290 K (16.85 C) and is the only noisy part of
* the source. rsrc1 and csrc1 are altered per point, lsrc1 stays fixed.
vsrc1    src1    0        dc 0  ac 1
rsrc1    src1    srcr1    50    temp=16.85
lsrc1    srcr1   srcl1    250p
csrc1    srcl1   nb1      50f

lbias1n  vbase1  nb1      1
xqn1     nc1     nb1      0      0      npn13G2  Nx={stage1_n}
lcol1n   imeas1  nc1      1
vimeas1  vcol    imeas1   0
cload1n  nc1     out1     1
rload1n  out1    0        50     noisy=0

*------------------------------------------------------------------------------
* Source-pull, stage 2
*------------------------------------------------------------------------------
vsrc2    src2    0        dc 0  ac 1
rsrc2    src2    srcr2    50    temp=16.85
lsrc2    srcr2   srcl2    250p
csrc2    srcl2   nb2      50f

lbias2n  vbase2  nb2      1
xqn2     nc2     nb2      0      0      npn13G2  Nx={stage2_n}
lcol2n   imeas2  nc2      1
vimeas2  vcol    imeas2   0
cload2n  nc2     out2     1
rload2n  out2    0        50     noisy=0

*------------------------------------------------------------------------------
* Two-ports, ports 1 and 2 on stage 1, ports 3 and 4 on stage 2
*------------------------------------------------------------------------------
vport1   p1      0        dc 0  ac 1  portnum=1  z0=50
cport1   p1      sb1      1
lbias1s  vbase1  sb1      1
xqs1     sc1     sb1      0      0      npn13G2  Nx={stage1_n}
lcol1s   vcol    sc1      1
cport2   sc1     p2       1
vport2   p2      0        dc 0  ac 0  portnum=2  z0=50

vport3   p3      0        dc 0  ac 0  portnum=3  z0=50
cport3   p3      sb2      1
lbias2s  vbase2  sb2      1
xqs2     sc2     sb2      0      0      npn13G2  Nx={stage2_n}
lcol2s   vcol    sc2      1
cport4   sc2     p4       1
vport4   p4      0        dc 0  ac 0  portnum=4  z0=50

.control
set num_threads=1

* Vectors made in the const plot outlive every analysis, so each value that a
* later step reads is made there first.
setplot const
let w0       = 2*pi*76.5e9
let lsrc     = 250p
let g0       = 0.02
let b0       = 0.01
let ptat     = 0
let temp_c   = 0
let vt       = 0
let target1  = 0
let target2  = 0
let vb1      = 0.6
let vb2      = 0.6
let ic1      = 0
let ic2      = 0
let delta1   = 0
let delta2   = 0
let step     = 0
let stage    = 0
let index    = 0
let zre      = 0
let zim      = 0
let cap      = 0
let total    = 0
let source   = 0
let f_point  = 0
let nf_db    = 0
let rn       = 0
let c_fit    = 0
let d_fit    = 0
let bopt     = 0
let gopt2    = 0
let yopt     = 0
let yopt1    = 0
let yopt2    = 0
let ft_ghz   = 0
let gass_db  = 0
let ga       = 0
compose pull_re values 50   40  40  25  100  50   50  25  80
compose pull_im values  0  (-20) 20   0    0  50  (-50) 40  60
let points   = length(pull_re)
let factor   = vector(points)

op
let ptat   = v(ptat)
let temp_c = v(temp)
let vt     = 8.617333e-5*(temp_c + 273.15)
echo "temp_c = $&temp_c"
echo "ptat = $&ptat"

*------------------------------------------------------------------------------
* Collector currents
*------------------------------------------------------------------------------
* Each base voltage is stepped by Vt ln(Itarget / Ic), at most 50 mV at a
* time, a fixed number of times. The start at 0.6 V keeps the first operating
* point clear of thermal runaway at 125 C. Both copies of a stage share their
* base and collector sources.
let target1 = @vtarget1[dc]
let target2 = @vtarget2[dc]
while step lt 30
  alter vbase1 dc = vb1
  alter vbase2 dc = vb2
  op
  let ic1 = i(vimeas1)
  let ic2 = i(vimeas2)
  let delta1 = 0.05
  let delta2 = 0.05
  if ic1 gt 0
    let delta1 = vt*ln(target1/ic1)
  end
  if ic2 gt 0
    let delta2 = vt*ln(target2/ic2)
  end
  let vb1 = vb1 + (delta1 gt 0.05)*0.05 - (delta1 lt -0.05)*0.05
  let vb1 = vb1 + (abs(delta1) le 0.05)*delta1
  let vb2 = vb2 + (delta2 gt 0.05)*0.05 - (delta2 lt -0.05)*0.05
  let vb2 = vb2 + (abs(delta2) le 0.05)*delta2
  let step = step + 1
end

alter vbase1 dc = vb1
alter vbase2 dc = vb2
op
let ic1 = i(vimeas1)
let ic2 = i(vimeas2)
if abs(ic1/target1 - 1) gt 1e-3
  echo "device: stage 1 collector current did not settle"
  quit 1
end
if abs(ic2/target2 - 1) gt 1e-3
  echo "device: stage 2 collector current did not settle"
  quit 1
end
let ic1_ma = 1000*ic1
let ic2_ma = 1000*ic2
echo "ic1_ma = $&ic1_ma"
echo "ic2_ma = $&ic2_ma"

*------------------------------------------------------------------------------
* Source-pull
*------------------------------------------------------------------------------
* The first four points lie at Ys = G0, G0 - jB0, G0 + jB0 and 2 G0, which
* gives Yopt in closed form for the associated gain. The post fits all points.
echo "stage zs_re zs_im nf_db" > device_noise.txt
let stage = 1
while stage le 2
  let index = 0
  while index lt points
    let zre    = pull_re[index]
    let zim    = pull_im[index]
    let cap    = 1/(w0*(w0*lsrc - zim))
    let total  = 0
    let source = 0
    if stage eq 1
      alter rsrc1 = zre
      alter csrc1 = cap
      noise v(out1) vsrc1 lin 1 76.5e9 76.5e9 1
      let total  = onoise_spectrum
      let source = onoise_rsrc1
    else
      alter rsrc2 = zre
      alter csrc2 = cap
      noise v(out2) vsrc2 lin 1 76.5e9 76.5e9 1
      let total  = onoise_spectrum
      let source = onoise_rsrc2
    end
    if source le 0 | total lt source
      echo "device: stage $&stage source-pull point $&index gave no noise figure"
      quit 1
    end
    let f_point = (total/source)^2
    let factor[index] = f_point
    let nf_db = 10*log10(f_point)
    echo "$&stage $&zre $&zim $&nf_db" >> device_noise.txt
    let index = index + 1
  end

  * F Gs = a Gs + Rn |Ys|^2 + c Bs + d
  let rn    = 0
  let gopt2 = 0
  let rn    = g0*((factor[1] + factor[2])/2 - factor[0])/b0^2
  let c_fit = g0*(factor[2] - factor[1])/(2*b0)
  let d_fit = 2*rn*g0^2 - 2*g0*(factor[3] - factor[0])
  let bopt  = -c_fit/(2*rn)
  let gopt2 = d_fit/rn - bopt^2
  if rn le 0 | gopt2 le 0
    echo "device: stage $&stage noise parameters are not physical"
    quit 1
  end
  if stage eq 1
    let yopt1 = sqrt(gopt2) + j(bopt)
  else
    let yopt2 = sqrt(gopt2) + j(bopt)
  end
  let stage = stage + 1
end

*------------------------------------------------------------------------------
* fT and associated gain
*------------------------------------------------------------------------------
* fT is the mean of |h21| f over 20 to 40 GHz (points 0 to 40). The associated
* gain is the available gain with the source at Yopt, at 76.5 GHz (point 113).
sp lin 121 20e9 80e9
let stage = 1
while stage le 2
  if stage eq 1
    let s11  = s_1_1
    let s21  = s_2_1
    let s12  = s_1_2
    let s22  = s_2_2
    let yopt = yopt1
  else
    let s11  = s_3_3
    let s21  = s_4_3
    let s12  = s_3_4
    let s22  = s_4_4
    let yopt = yopt2
  end

  let ft_ghz  = 0
  let ga      = 0
  let h21     = -2*s21/((1 - s11)*(1 + s22) + s12*s21)
  let product = mag(h21)*real(frequency)
  let ft_ghz  = mean(product[0,40])/1e9

  let gamma_s   = (g0 - yopt)/(g0 + yopt)
  let gamma_out = s22[113] + s12[113]*s21[113]*gamma_s/(1 - s11[113]*gamma_s)
  let ga        = mag(s21[113])^2*(1 - mag(gamma_s)^2)
  let ga        = ga/(mag(1 - s11[113]*gamma_s)^2*(1 - mag(gamma_out)^2))
  if ga le 0 | ft_ghz le 0
    echo "device: stage $&stage has no available gain or fT"
    quit 1
  end
  let gass_db = 10*log10(ga)

  if stage eq 1
    echo "ft1_ghz = $&ft_ghz"
    echo "gass1_db = $&gass_db"
  else
    echo "ft2_ghz = $&ft_ghz"
    echo "gass2_db = $&gass_db"
  end
  let stage = stage + 1
end
.endc

.end
