model lowcode -- the regulator against its model at low codes and full scale
* The whole regulator (khc_analog) in the bench environment, the trim word
* found first on the same sample (trim_search.inc), then operating points
* at code 255, 1 and 4 with SIGN low and high at the corner's bridge
* supply, and at codes 1 and 4 (SIGN low) once more with a second trim
* word, whose correction is 8 trim units below the found one, so that the
* residual is about 8 trim units higher and the trim law and R4 show in
* the current. None of these figures feeds the model's parameters.
* Figures are echoed as "wr_NAME = value".
.param ibias=10u
.include $ROOT/benches/rig.inc
.include $ROOT/benches/rig_static.inc
.include $ROOT/benches/rig_code.inc
.include $ROOT/benches/dut.inc
Vsg d_sign 0 0
.options method=gear reltol=1e-4
.options abstol=1e-10 chgtol=1e-15
.include $ROOT/benches/trim_search.inc
.control
echo "wr_trim_word = $trim_word"
foreach c 255 1 4
  foreach k 0 1 2 3 4 5 6 7
    alter vc$k dc = 0
  end
  if $c = 255
    foreach k 0 1 2 3 4 5 6 7
      alter vc$k dc = $vd
    end
  end
  if $c = 1
    alter vc0 dc = $vd
  end
  if $c = 4
    alter vc2 dc = $vd
  end
  alter vsg dc = 0
  destroy all
  op
  let x = i(vicoil)
  echo "wr_i_p$c = $&x"
  alter vsg dc = $vd
  destroy all
  op
  let x = i(vicoil)
  echo "wr_i_n$c = $&x"
end

* ---- second trim word: correction s*M lowered by 8 ----
let tw = $trim_word
let corr = tw - 64
if tw < 64
  let corr = -tw
end
let corr = corr - 8
if corr < -63
  let corr = -63
end
let tw2 = corr + 64
if corr < 0
  let tw2 = -corr
end
echo "wr_trim_word2 = $&tw2"
let rest = tw2
foreach k 6 5 4 3 2 1 0
  alter vt$k dc = 0
  if rest >= 2^$k
    alter vt$k dc = $vd
    let rest = rest - 2^$k
  end
end
alter vsg dc = 0
foreach c 1 4
  foreach k 0 1 2 3 4 5 6 7
    alter vc$k dc = 0
  end
  if $c = 1
    alter vc0 dc = $vd
  end
  if $c = 4
    alter vc2 dc = $vd
  end
  destroy all
  op
  let x = i(vicoil)
  echo "wr_i_t$c = $&x"
end
echo "wr_done = 1"
.endc
.end
