* daecol driver read offset, bisection on the bitline split

.param split=0
.param cbl=40f tpch=0.2n tdis=0.3n tsae=1.3n

vdd vdd 0 {vdd}
vss vss 0 0

* bitlines
xcbl bl vss cparasitic c={cbl}
xcblb blb vss cparasitic c={cbl}

* read current on one line
* The current is sized for the bitline plus about 20 fF of latch load, so the
* split it gives is only nominal. The split measured at SAE is what we report.
ibl bl vss pulse(0 {max(split,0)*(cbl+20f)/(tsae-tdis)} {tdis} 50p 50p {tsae-tdis-50p} 10n)
iblb blb vss pulse(0 {max(-split,0)*(cbl+20f)/(tsae-tdis)} {tdis} 50p 50p {tsae-tdis-50p} 10n)

* controls
vpch pchs 0 pulse(0 {vdd} {tpch} 50p 50p 10n 20n)
rpch pchs pch_b 50
vsae saes 0 pulse(0 {vdd} {tsae} 50p 50p 10n 20n)
rsae saes sae 50
vwr wrs 0 0
rwr wrs wr 50
vdin dins 0 0
rdin dins din 50

xdut bl blb sae wr din pch_b q qb vdd vss driver

.ic v(bl)={vdd} v(blb)={vdd} v(q)={vdd} v(qb)={vdd}

.control
save v(vdd) v(bl) v(blb) v(q) v(qb) v(sae)
let lo = -0.05
let hi = 0.05
let slo = 0
let shi = 0
let flips = 0
let step = 0

* both range ends first, then twelve halvings
while step lt 14
  if step eq 0
    let mid = lo
  else
    if step eq 1
      let mid = hi
    else
      let mid = (lo + hi)/2
    end
  end
  alterparam split = $&mid
  reset
  tran 5p 2n
  let half = v(vdd)[0]/2
  let dbl = v(blb) - v(bl)
  meas tran split_at_sae find dbl when v(sae)=$&half rise=1
  meas tran q_end find v(q) at=2n
  meas tran qb_end find v(qb) at=2n

  * Vectors made after a tran belong to its plot, so results go through
  * variables and the loop state lives in the const plot.
  let bl_low = q_end lt qb_end
  set bl_low = "$&bl_low"
  set measured = "$&split_at_sae"
  setplot const
  destroy all
  if $bl_low
    let hi = mid
    let shi = $measured
    let flips = flips + 1
  else
    let lo = mid
    let slo = $measured
  end
  let step = step + 1
end

* A positive offset means BL must sit that far below BLB before Q falls.
if (flips gt 0) and (flips lt 14) and (lo gt -0.05) and (hi lt 0.05)
  let offset = 500*(slo + shi)
  echo "offset_mv = $&offset"
else
  echo "no decision flip inside the split range"
end
.endc

.end
