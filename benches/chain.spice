* Whole-circuit conversions back to back in one transient, from one wake-up. The deck that
* includes this sets cs, otrim and gtrim to the first conversion's values and lists up to five
* conversions: for run i of $runs, $names[i] is the figure, $caps[i] the sensor, $otrims[i] and
* $gtrims[i] the trim codes. The chip's controller starts each conversion as soon as the one
* before is done (START = READY and not BUSY). When conversion i is done, its code is read and
* the sensor's membrane and the trim pins step to conversion i+1's values, as a pressure step and
* a write of the trim register between two conversions would; conversion i+1's RESET phase comes
* next. Each conversion's ramp, from the SINK edge to SNS back at VREFB, is printed in clock
* periods as ramp_NAME. With $audit, the first conversion also gives the charge audit from the
* deck's block fixtures; with $waves, the first conversion's waveforms are written for the
* datasheet. Each code is also kept in the variable of its figure's name.

.include $ROOT/benches/harness.spice

.param tpd=300n
.csparam fclk_v={fclk}

* the chip's controller: START = READY and not BUSY
xctl start busy ready vddd vssd sg13g2_nor2b_1

.tran 20n 400u
.save v(start) v(busy) v(done) v(sink) v(cmp) v(cx_sns)
+ v(xdut.vrefb) i(vvdda)
+ v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)

.control
foreach i $runs
  set name = $names[$i]
  * the run pauses when conversion i is done: DONE stays high until the next START, so each
  * later conversion is first seen to start (BUSY) and then to end
  if $i = 1
    stop when v(done) > $&vhalf
    run
  else
    stop when v(busy) > $&vhalf
    resume
    delete all
    stop when v(done) > $&vhalf
    resume
  end
  delete all

  * the code, read one clock before DONE
  meas tran t_start when v(start)=$&vhalf rise=$i
  meas tran t_done when v(done)=$&vhalf rise=$i
  let t_read = t_done - 20n
  let code = 0
  foreach bit 9 8 7 6 5 4 3 2 1 0
    meas tran level find v(code$bit) at=$&t_read
    let code = code + 2^$bit * (level gt vhalf)
  end
  let {$name} = code
  print {$name}
  set $name = "$&code"
  * the run's processor time so far, for the cost of each conversion
  rusage time

  * the ramp in clock periods, fractional: SINK edge to SNS back at VREFB, printed as
  * ramp_NAME; a failed crossing would keep the last conversion's time, so it is checked.
  * A clipped code has no crossing (SNS starts below VREFB, or the counter stops first), so
  * it gets no ramp, and a bench that needs that ramp then lacks its figure
  let on_scale = (code gt 0) * (code lt 1023)
  if on_scale
    meas tran t_sink when v(sink)=$&vhalf rise=$i
    let t_cross = 0
    meas tran t_cross when v(cx_sns)=v(xdut.vrefb) fall=1 td=$&t_sink
    if t_cross le t_sink
      echo "Error: conversion $i: SNS does not come back to VREFB after the SINK edge"
    end
    set ramp_name = "ramp_$name"
    let {$ramp_name} = (t_cross - t_sink) * fclk_v
    print {$ramp_name}
  else
    echo "conversion $i clipped at code $&code: no ramp"
  end

  if $i = 1
    * cost of the wake-up and the first conversion, and the supply current converting
    let timepoints = length(time)
    meas tran i_mean avg i(vvdda) from=$&t_start to=$&t_done
    let ivdda_uA = -i_mean * 1e6
    let t_conv_us = (t_done - t_start) * 1e6
    print timepoints
    print ivdda_uA
    print t_conv_us

    if $?waves
      wrdata convert_waves.txt v(cx_sns) v(xdut.vrefb) v(cmp) v(done)
    end

    * charge audit: ramp length from the SINK edge to SNS back at VREFB, against the transfer
    if $?audit
      meas tran t_sink when v(sink)=$&vhalf rise=1
      meas tran t_cross when v(cx_sns)=v(xdut.vrefb) fall=1 td=$&t_sink
      meas tran vrefb_ramp avg v(xdut.vrefb) from=$&t_sink to=$&t_cross
      meas tran i_fixture avg i(vsoutf) from=$&t_sink to=$&t_cross
      meas tran q_before find v(qtop) at=4.9u
      meas tran q_after find v(qtop) at=7u
      let c_array = abs(q_after - q_before) * 1e-12 / vref_fixture
      let ramp_counts = (t_cross - t_sink) * fclk_v
      let transfer_counts = fclk_v * vrefb_ramp * ($caps[$i] - c_array) / abs(i_fixture)
      let audit_err_counts = ramp_counts - transfer_counts
      let code_less_ramp = code - ramp_counts
      print ramp_counts
      print transfer_counts
      print audit_err_counts
      print code_less_ramp
    end
  end

  * the next conversion's sensor and trim codes, set while this one's DONE is high
  let next = $i + 1
  if next le $#runs
    set cap_next = $caps[$&next]
    alter @c.xsensor.cm[capacitance] = $cap_next
    set otrim_next = $otrims[$&next]
    set gtrim_next = $gtrims[$&next]
    foreach n 9 8 7 6 5 4 3 2 1 0
      let b = floor($otrim_next / 2^$n) - 2 * floor($otrim_next / 2^($n + 1))
      let rh = 1e4 + 1e15 * (1 - b)
      let rl = 1e4 + 1e15 * b
      set dev = "@rotrimh$n"
      alter $dev[resistance] = $&rh
      set dev = "@rotriml$n"
      alter $dev[resistance] = $&rl
    end
    foreach n 4 3 2 1 0
      let b = floor($gtrim_next / 2^$n) - 2 * floor($gtrim_next / 2^($n + 1))
      let rh = 1e4 + 1e15 * (1 - b)
      let rl = 1e4 + 1e15 * b
      set dev = "@rgtrimh$n"
      alter $dev[resistance] = $&rh
      set dev = "@rgtriml$n"
      alter $dev[resistance] = $&rl
    end
  end
end
.endc
