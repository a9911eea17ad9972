* Whole-circuit conversions, each from power-up after a reset of the run. The deck that includes
* this sets cs, otrim and gtrim and lists the runs: for run i of $runs, $names[i] is the figure,
* $caps[i] the sensor, $otrims[i] and $gtrims[i] the trim codes. Where the deck sets them,
* $reltols[i] and $methods[i] are the solver's, and $edges[i] = 1 swaps the sine clock for a
* 1 ns trapezoid. Each code is also kept in the variable of its figure's name. The convergence
* bench uses this; the sign-off benches run their conversions back to back (chain.spice).

.include $ROOT/benches/harness.spice

.param tpd=300n tstart=15.7u
.csparam fclk_v={fclk}
.csparam tclk_v={1/fclk}
.csparam thigh_v={1/fclk/2 - 1n}
.csparam vddd_v={vddd}

* START rises after READY and is held: one conversion, DONE stays high
vstart start_s vssd pwl(0 0 {tstart} 0 {tstart + 2n} {vddd})
rstart start_s start 1k

.tran 20n 120u
.save v(start) v(busy) v(sink) v(cmp) v(xdut.sns) v(xdut.vrefb) i(vvdda)
+ v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)


.control
foreach i $runs
  set name = $names[$i]
  alterparam cs = $caps[$i]
  alterparam otrim = $otrims[$i]
  alterparam gtrim = $gtrims[$i]
  reset
  if $?reltols
    option reltol=$reltols[$i] method=$methods[$i]
  end
  if $?edges
    if $edges[$i] = 1
      alter vclk pulse = [ 0 $&vddd_v 0 1n 1n $&thigh_v $&tclk_v ]
    end
  end
  * the conversion starts (BUSY rising) and ends (BUSY falling, the edge on which DONE rises;
  * DONE is not bridged out of the sequencer, benches/seqio.spice)
  stop when v(busy) > $&vhalf
  run
  delete all
  stop when v(busy) < $&vhalf
  resume
  delete all

  * the code, read one clock before the end
  meas tran t_start when v(start)=$&vhalf rise=1
  meas tran t_done when v(busy)=$&vhalf fall=1
  let t_read = t_done - 20n
  let code = 0
  foreach bit 9 8 7 6 5 4 3 2 1 0
    meas tran level find v(code$bit) at=$&t_read
    let code = code + 2^$bit * (level gt vhalf)
  end
  let {$name} = code
  print {$name}
  set $name = "$&code"

  * cost and supply current of the first run
  if $i = 1
    let timepoints = length(time)
    meas tran i_mean avg i(vvdda) from=$&t_start to=$&t_done
    let ivdda_uA = -i_mean * 1e6
    let t_conv_us = (t_done - t_start) * 1e6
    print timepoints
    print ivdda_uA
    print t_conv_us
  end

end
.endc
