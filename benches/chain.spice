* Whole-circuit readings back to back in one transient, from one wake-up. The deck that includes
* this sets cs, otrim and gtrim to the first reading's values and lists up to eight readings: for
* run i of $runs, $names[i] is the figure, $caps[i] input 1's sensor, $otrims[i] and $gtrims[i]
* the trim codes. Where the deck sets them, $modes[i] is the reading's MODE (0 or 1: absolute on
* input 1 or 2; 2 or 3: ratiometric on input 1 or 2), $caps2[i] input 2's sensor and $irefs[i]
* IREF's scale against the run's iref_scale, and $rref the static RREF word. The chip's
* controller starts each reading as soon as the one before is done (START = READY and not BUSY).
* Reading i's values are written while the reading before it is done, as a pressure step, a
* write of the trim and mode registers and a move of the bias would be; reading i's RESET phase
* comes next. MODE passes the sequencer's synchroniser with START.
* Each reading's code (RATIO for a ratiometric one) is printed as NAME and kept in the variable
* of that name. A ratiometric reading also prints rcode_NAME (RCODE). Each discharge's
* ramp, from the SINK edge to SNS back at VREFB, is printed in clock periods as ramp_NAME (the
* sensor conversion) and rramp_NAME (a ratiometric reading's reference conversion). With
* $audit_run = i, reading i gives the charge audit's ramp and its window (tools/linearity.py); with
* $current_run = i, reading i gives the supply current converting (default: reading 1); with
* $waves, the run's waveforms are written for the datasheet. A reading ends when BUSY falls,
* the edge on which DONE rises (DONE is not bridged out of the sequencer: benches/seqio.spice).

.include $ROOT/benches/harness.spice

.param tpd=300n
.csparam fclk_v={fclk}
.csparam iref_scale_v={iref_scale}

* the chip's controller: START = READY and not BUSY
xctl start busy ready vddd vssd sg13g2_nor2b_1

.tran 20n 600u
.save v(start) v(busy) v(sink) v(cmp) v(xdut.sns)
+ v(xdut.vrefb) i(vvdda)
+ v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(rcode11) v(rcode10) v(rcode9) v(rcode8) v(rcode7) v(rcode6) v(rcode5) v(rcode4)
+ v(rcode3) v(rcode2) v(rcode1) v(rcode0)

.control
if $?audit_run
  let audit_at = $audit_run
else
  let audit_at = 0
end
if $?current_run
  let current_at = $current_run
else
  let current_at = 1
end
if $?rref
  set rref_word = $rref
else
  set rref_word = 0
end
* SINK edges so far: one a sensor conversion, two a ratiometric reading
let sinks = 0

* the static RREF word on its trim-store ties
foreach n 12 11 10 9 8 7 6 5 4 3 2 1 0
  let b = floor($rref_word / 2^$n) - 2 * floor($rref_word / 2^($n + 1))
  let rh = 1e4 + 1e15 * (1 - b)
  let rl = 1e4 + 1e15 * b
  set dev = "@rrrefh$n"
  alter $dev[resistance] = $&rh
  set dev = "@rrrefl$n"
  alter $dev[resistance] = $&rl
end

foreach i $runs
  set name = $names[$i]
  if $?modes
    set mode_i = $modes[$i]
  else
    set mode_i = 0
  end
  let ratiometric = $mode_i ge 2

  * reading i's sensors, trim codes, MODE and bias, written before it starts: for the first
  * before the run, for a later one while the reading before it is done
  alter @c.xsensor.cm[capacitance] = $caps[$i]
  if $?caps2
    alter @c.xsensor2.cm[capacitance] = $caps2[$i]
  end
  set otrim_i = $otrims[$i]
  set gtrim_i = $gtrims[$i]
  foreach n 9 8 7 6 5 4 3 2 1 0
    let b = floor($otrim_i / 2^$n) - 2 * floor($otrim_i / 2^($n + 1))
    let rh = 1e4 + 1e15 * (1 - b)
    let rl = 1e4 + 1e15 * b
    set dev = "@rotrimh$n"
    alter $dev[resistance] = $&rh
    set dev = "@rotriml$n"
    alter $dev[resistance] = $&rl
  end
  foreach n 4 3 2 1 0
    let b = floor($gtrim_i / 2^$n) - 2 * floor($gtrim_i / 2^($n + 1))
    let rh = 1e4 + 1e15 * (1 - b)
    let rl = 1e4 + 1e15 * b
    set dev = "@rgtrimh$n"
    alter $dev[resistance] = $&rh
    set dev = "@rgtriml$n"
    alter $dev[resistance] = $&rl
  end
  foreach n 1 0
    let b = floor($mode_i / 2^$n) - 2 * floor($mode_i / 2^($n + 1))
    let rh = 1e4 + 1e15 * (1 - b)
    let rl = 1e4 + 1e15 * b
    set dev = "@rmodeh$n"
    alter $dev[resistance] = $&rh
    set dev = "@rmodel$n"
    alter $dev[resistance] = $&rl
  end
  if $?irefs
    let iref_step = ($irefs[$i] - 1) * iref_scale_v * 1e-6
    alter @iirefx[dc] = $&iref_step
  end

  * the run pauses when reading i is done: each reading is first seen to start (BUSY rising) and
  * then to end (BUSY falling)
  stop when v(busy) > $&vhalf
  if $i = $runs[1]
    run
  else
    resume
  end
  delete all
  stop when v(busy) < $&vhalf
  resume
  delete all

  * the code and RCODE, read one clock before the end
  meas tran t_start when v(start)=$&vhalf rise=$i
  meas tran t_done when v(busy)=$&vhalf fall=$i
  let t_read = t_done - 20n
  let code = 0
  foreach bit 9 8 7 6 5 4 3 2 1 0
    meas tran level find v(code$bit) at=$&t_read
    let code = code + 2^$bit * (level gt vhalf)
  end
  let {$name} = code
  print {$name}
  set $name = "$&code"
  if ratiometric
    let rcode = 0
    foreach bit 11 10 9 8 7 6 5 4 3 2 1 0
      meas tran level find v(rcode$bit) at=$&t_read
      let rcode = rcode + 2^$bit * (level gt vhalf)
    end
    set rcode_name = "rcode_$name"
    let {$rcode_name} = rcode
    print {$rcode_name}
    set $rcode_name = "$&rcode"
  end
  * the run's processor time so far, for the cost of each reading
  rusage time

  * the ramps in clock periods, fractional: SINK edge to SNS back at VREFB. A failed crossing
  * would keep an earlier time, so it is checked. An absolute code clipped at 0 or 1,023 has no
  * crossing (SNS starts below VREFB, or the counter stops first), so it gets no ramp, and a
  * bench that needs that ramp then lacks its figure. A ratiometric reading's conversions count
  * to 4,095 half-counts; its ramps are taken when RATIO is on scale (RERR gives 1,023)
  let sink_first = sinks + 1
  let on_scale = (code gt 0) * (code lt 1023)
  if ratiometric
    let sinks = sinks + 2
  else
    let sinks = sinks + 1
  end
  if on_scale
    meas tran t_sink when v(sink)=$&vhalf rise=$&sink_first
    let t_cross = 0
    meas tran t_cross when v(xdut.sns)=v(xdut.vrefb) fall=1 td=$&t_sink
    if t_cross le t_sink
      echo "Error: reading $i: SNS does not come back to VREFB after the SINK edge"
    end
    set ramp_name = "ramp_$name"
    let ramp_value = (t_cross - t_sink) * fclk_v
    let {$ramp_name} = ramp_value
    print {$ramp_name}
    set $ramp_name = "$&ramp_value"
    if ratiometric
      let sink_second = sink_first + 1
      meas tran t_sink_r when v(sink)=$&vhalf rise=$&sink_second
      let t_cross_r = 0
      meas tran t_cross_r when v(xdut.sns)=v(xdut.vrefb) fall=1 td=$&t_sink_r
      if t_cross_r le t_sink_r
        echo "Error: reading $i: SNS does not come back to VREFB in the reference conversion"
      end
      set rramp_name = "rramp_$name"
      let {$rramp_name} = (t_cross_r - t_sink_r) * fclk_v
      print {$rramp_name}
    end
  else
    echo "reading $i clipped at code $&code: no ramp"
  end

  if $i = $runs[1]
    * cost of the wake-up and the first reading
    let timepoints = length(time)
    print timepoints
  end
  if $i = current_at
    * the supply current converting
    meas tran i_mean avg i(vvdda) from=$&t_start to=$&t_done
    let ivdda_uA = -i_mean * 1e6
    let t_conv_us = (t_done - t_start) * 1e6
    print ivdda_uA
    print t_conv_us
  end

  * charge audit: the ramp from the SINK edge to SNS back at VREFB, its window and VREFB over
  * it; tools/linearity.py runs the block fixtures over that window (benches/audit.spice) and
  * compares the ramp with the transfer f VREFB (Cs - Cr) / I
  if $i = audit_at
    meas tran t_sink when v(sink)=$&vhalf rise=$&sink_first
    meas tran t_cross when v(xdut.sns)=v(xdut.vrefb) fall=1 td=$&t_sink
    meas tran vrefb_ramp avg v(xdut.vrefb) from=$&t_sink to=$&t_cross
    let ramp_counts = (t_cross - t_sink) * fclk_v
    let code_less_ramp = code - ramp_counts
    let audit_from_us = t_sink * 1e6
    let audit_to_us = t_cross * 1e6
    let audit_cs_pf = $caps[$i] * 1e12
    print ramp_counts
    print code_less_ramp
    print vrefb_ramp
    print audit_from_us
    print audit_to_us
    print audit_cs_pf
  end
end
if $?waves
  wrdata convert_waves.txt v(xdut.sns) v(xdut.vrefb) v(cmp) v(busy)
end
.endc
