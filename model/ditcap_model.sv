// Ditcap real-number model: the sequencer's own RTL around a charge-balance model of the
// analog core. Parameters come from +ditcap_params=FILE (lines "name = value", every parameter
// once, "#" starts a comment); without it the typical values below apply.
`timescale 1ns / 1ps

module ditcap_model (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pd,
    input  logic       start,
    input  logic [9:0] otrim,
    input  logic [4:0] gtrim,
    input  logic [1:0] mode,
    input  logic [12:0] rref,
    input  real        cs,
    input  real        cs2,
    output logic       ready,
    output logic       busy,
    output logic       done,
    output logic       ovf,
    output logic [9:0] code,
    output logic [12:0] rcode,
    output logic       rerr
);

  localparam int GTRIM_CODES = 32;
  localparam int SCALARS = 20;
  localparam int PARAMETERS = SCALARS + GTRIM_CODES;

  // typical values: the model bench's block runs at tt, 1.2 V, 27 C, frozen OTRIM 516 and
  // GTRIM 14 (buf, cmp, sw and sink extracted, refarr schematic), each from the deck named
  real vref = 0.8;  // reference from the chip, V
  real buf_gain = 1.0012;  // VREFB against VREF, benches/model_buf.spice
  real buf_offset = -0.475e-3;  // VREFB = buf_gain VREF + buf_offset, V, benches/model_buf.spice
  real cu = 2.352e-15;  // unit cell, F, benches/model_array.spice
  real base_units = 1591.997;  // array at OTRIM 0 in unit cells, benches/model_array.spice
  real c_fixed = 8.010e-12;  // sense-node capacitance besides the sensor, F, benches/model_node.spice
  // reference bank, F, benches/model_array.spice; the node besides the sensor with input 2 on
  // SNS, and with both pads off SNS, F, benches/model_node.spice (typical estimates until those
  // runs give them: the bank of 425 units, the node less one pad's gate and wiring)
  real cref = 1.0e-12;
  real c_fixed2 = 8.010e-12;
  real c_fixed_ref = 6.710e-12;
  // sink current at each GTRIM code, A, benches/model_sink.spice
  real i_gtrim[GTRIM_CODES] = '{
      20.5158e-9, 20.5923e-9, 20.6699e-9, 20.7478e-9,
      20.8276e-9, 20.9051e-9, 20.9842e-9, 21.0632e-9,
      21.1459e-9, 21.2231e-9, 21.3016e-9, 21.3802e-9,
      21.4615e-9, 21.5397e-9, 21.6198e-9, 21.6995e-9,
      21.7820e-9, 21.8584e-9, 21.9360e-9, 22.0139e-9,
      22.0937e-9, 22.1712e-9, 22.2503e-9, 22.3293e-9,
      22.4120e-9, 22.4891e-9, 22.5676e-9, 22.6462e-9,
      22.7275e-9, 22.8058e-9, 22.8858e-9, 22.9655e-9
  };
  real sink_lambda = 0.5256e-3;  // (dI/dV) / I over 0.75 to 1.05 V, 1/V, benches/model_sink.spice
  real sink_v = 0.8;  // output level where the currents are taken, V, benches/model_sink.spice
  real cmp_offset = 0.0351e-3;  // SNS - VREFB where CMP crosses mid-supply, V, benches/model_cmp.spice
  real cmp_slope_low = 1367.2;  // ramp slopes of the delay table, V/s, benches/model_cmp.spice
  real cmp_slope_high = 2136.25;
  real cmp_delay_low = 535.697e-9;  // static trip level to CMP falling, s, benches/model_cmp.spice
  real cmp_delay_high = 520.171e-9;
  // the charge that the transfer leaves out, q_inj + q_gain Q + q_bend Q^2 for a shared charge
  // Q = VREFB (Cs - Cr), from the node's ramps at three signals, benches/model_node.spice
  real q_inj = -0.0019e-15;  // C
  real q_gain = -637.1e-6;
  real q_bend = -1.305e+08;  // 1/C
  real noise_ff = 0.8874;  // input-referred noise at 6.0 pF, fF rms, benches/noise.spice

  // noise
  integer seed = 1;
  bit noise_on = 1'b1;

  // analog state
  logic pda, ref_on, drv, bot, sink, sel, hold, botr;
  logic cmp = 1'b0;
  real vrefb = 0.0;
  real v_sns = 0.0;
  real v_drv = 0.0;
  real v_bot = 0.0;
  real v_botr = 0.0;

  // a scheduled trip carries the ticket it was issued with; a newer ticket voids it
  integer ticket = 0;
  integer trip_ticket = 0;

  seq u_seq (
      .clk,
      .rst_n,
      .pd,
      .start,
      .cmp,
      .mode,
      .rref,
      .pda,
      .ref_on,
      .drv,
      .bot,
      .sink,
      .sel,
      .hold,
      .botr,
      .ready,
      .busy,
      .done,
      .code,
      .ovf,
      .rcode,
      .rerr
  );

  // parameter file
  function automatic bit is_digit(byte c);
    return c >= "0" && c <= "9";
  endfunction

  function automatic bit is_space(byte c);
    return c == " " || c == "\t" || c == "\n" || c == "\r";
  endfunction

  function automatic bit is_name(string text);
    if (text.len() == 0) return 0;
    for (int i = 0; i < text.len(); i++)
      if (!(is_digit(text[i]) || (text[i] >= "a" && text[i] <= "z") || text[i] == "_")) return 0;
    return 1;
  endfunction

  function automatic string trim(string text);
    int first = 0;
    int last = text.len() - 1;
    while (first <= last && is_space(text[first])) first++;
    while (last >= first && is_space(text[last])) last--;
    if (first > last) return "";
    return text.substr(first, last);
  endfunction

  // the parameter's index, or -1 for an unknown name; i_gtrimN for N of 0 to 31 comes after
  // the scalars
  task automatic set_parameter(string name, real value, output int index);
    int code;
    string digits;
    index = -1;
    if (name == "vref") begin
      vref = value;
      index = 0;
    end
    else if (name == "buf_gain") begin
      buf_gain = value;
      index = 1;
    end
    else if (name == "buf_offset") begin
      buf_offset = value;
      index = 2;
    end
    else if (name == "cu") begin
      cu = value;
      index = 3;
    end
    else if (name == "base_units") begin
      base_units = value;
      index = 4;
    end
    else if (name == "c_fixed") begin
      c_fixed = value;
      index = 5;
    end
    else if (name == "sink_lambda") begin
      sink_lambda = value;
      index = 6;
    end
    else if (name == "sink_v") begin
      sink_v = value;
      index = 7;
    end
    else if (name == "cmp_offset") begin
      cmp_offset = value;
      index = 8;
    end
    else if (name == "cmp_slope_low") begin
      cmp_slope_low = value;
      index = 9;
    end
    else if (name == "cmp_slope_high") begin
      cmp_slope_high = value;
      index = 10;
    end
    else if (name == "cmp_delay_low") begin
      cmp_delay_low = value;
      index = 11;
    end
    else if (name == "cmp_delay_high") begin
      cmp_delay_high = value;
      index = 12;
    end
    else if (name == "q_inj") begin
      q_inj = value;
      index = 13;
    end
    else if (name == "q_gain") begin
      q_gain = value;
      index = 14;
    end
    else if (name == "noise_ff") begin
      noise_ff = value;
      index = 15;
    end
    else if (name == "q_bend") begin
      q_bend = value;
      index = 16;
    end
    else if (name == "cref") begin
      cref = value;
      index = 17;
    end
    else if (name == "c_fixed2") begin
      c_fixed2 = value;
      index = 18;
    end
    else if (name == "c_fixed_ref") begin
      c_fixed_ref = value;
      index = 19;
    end
    else if (name.len() > 7 && name.substr(0, 6) == "i_gtrim") begin
      digits = name.substr(7, name.len() - 1);
      if (is_code(digits)) begin
        code = digits.atoi();
        if (code < GTRIM_CODES) begin
          i_gtrim[code] = value;
          index = SCALARS + code;
        end
      end
    end
  endtask

  // one to two decimal digits, without a leading zero
  function automatic bit is_code(string text);
    if (text.len() == 0 || text.len() > 2) return 0;
    if (text.len() == 2 && text[0] == "0") return 0;
    for (int i = 0; i < text.len(); i++) if (!is_digit(text[i])) return 0;
    return 1;
  endfunction

  task automatic read_parameters(string path);
    int file;
    int number = 0;
    int given = 0;
    string line, text, name, rest;
    real value;
    bit seen[PARAMETERS];
    int index;
    int equals;

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "ditcap_model: cannot open parameter file %s", path);
    while (!$feof(file)) begin
      line = "";
      if ($fgets(line, file) == 0) break;
      number++;
      text = trim(line);
      for (int i = 0; i < text.len(); i++)
        if (text[i] == "#") begin
          if (i == 0) text = "";
          else text = trim(text.substr(0, i - 1));
          break;
        end
      if (text.len() == 0) continue;

      equals = -1;
      for (int i = 0; i < text.len(); i++)
        if (text[i] == "=") begin
          equals = i;
          break;
        end
      if (equals <= 0 || equals == text.len() - 1)
        $fatal(1, "ditcap_model: %s, line %0d: expected 'name = value': %s", path, number, text);
      name = trim(text.substr(0, equals - 1));
      rest = trim(text.substr(equals + 1, text.len() - 1));
      if (!is_name(name)) $fatal(1, "ditcap_model: %s, line %0d: bad name '%s'", path, number, name);
      if (!is_number(rest))
        $fatal(1, "ditcap_model: %s, line %0d: '%s' is not a number", path, number, rest);
      value = rest.atoreal();
      set_parameter(name, value, index);
      if (index < 0) $fatal(1, "ditcap_model: %s, line %0d: unknown parameter '%s'", path, number, name);
      if (seen[index]) $fatal(1, "ditcap_model: %s, line %0d: '%s' given twice", path, number, name);
      seen[index] = 1;
      given++;
    end
    $fclose(file);
    if (given != PARAMETERS)
      $fatal(1, "ditcap_model: %s gives %0d of the %0d parameters", path, given, PARAMETERS);
  endtask

  // a decimal number: sign, digits with at most one point, optional exponent
  function automatic bit is_number(string text);
    int i = 0;
    int digits = 0;
    if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
    while (i < text.len() && is_digit(text[i])) begin
      i++;
      digits++;
    end
    if (i < text.len() && text[i] == ".") begin
      i++;
      while (i < text.len() && is_digit(text[i])) begin
        i++;
        digits++;
      end
    end
    if (digits == 0) return 0;
    if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
      i++;
      if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
      if (!(i < text.len() && is_digit(text[i]))) return 0;
      while (i < text.len() && is_digit(text[i])) i++;
    end
    return i == text.len();
  endfunction

  initial begin
    string path;
    int flag;
    if ($value$plusargs("ditcap_params=%s", path)) read_parameters(path);
    if (!$value$plusargs("ditcap_seed=%d", seed)) seed = 1;
    if ($value$plusargs("ditcap_noise=%d", flag)) noise_on = flag != 0;
    if (c_fixed <= 0 || c_fixed2 <= 0 || c_fixed_ref <= 0 || cu <= 0 || cref < 0
        || cref > cu * base_units || cmp_slope_low <= 0 || cmp_slope_high <= cmp_slope_low)
      $fatal(1, "ditcap_model: parameters out of range");
    foreach (i_gtrim[n]) if (i_gtrim[n] <= 0) $fatal(1, "ditcap_model: sink current at GTRIM %0d is not positive", n);
  end

  // transfer terms

  // reference array: Cr = Cu (BASE + OTRIM), every unit stays on SNS; the bank CREF is part of
  // the base, on its own bottom-plate line
  function automatic real c_ref();
    return cu * (base_units + otrim);
  endfunction

  // the sensor on SNS: input 1 unless SEL, none while HOLD; a pad off SNS and its drive plate
  // sit at VREFB, so that sensor adds neither charge nor capacitance
  function automatic real c_sensor();
    if (hold) return 0.0;
    return sel ? cs2 : cs;
  endfunction

  // node capacitance: the sensor plus the whole array, pads, switches and comparator
  function automatic real c_total();
    if (hold) return c_fixed_ref;
    return c_sensor() + (sel ? c_fixed2 : c_fixed);
  endfunction

  // sink current at GTRIM, as the sink's block run measured it at that code
  function automatic real i_trim();
    return i_gtrim[gtrim];
  endfunction

  // comparator delay against the ramp's slope, linear in log(slope) through the two points
  function automatic real cmp_delay(real slope);
    real x;
    x = ($ln(slope) - $ln(cmp_slope_low)) / ($ln(cmp_slope_high) - $ln(cmp_slope_low));
    return cmp_delay_low + x * (cmp_delay_high - cmp_delay_low);
  endfunction

  // time for the sink to bring SNS from v_start down to v_end, with I(V) = I (1 + lambda (V - sink_v))
  // and dV/dt = -I(V) / Ctot, so 1 + lambda (V - sink_v) decays as exp(-lambda I t / Ctot)
  function automatic real ramp_time(real v_start, real v_end, real current, real c_node);
    real u_start, u_end;
    u_start = 1.0 + sink_lambda * (v_start - sink_v);
    u_end = 1.0 + sink_lambda * (v_end - sink_v);
    if (u_start <= 0 || u_end <= 0) $fatal(1, "ditcap_model: the sink reverses over the ramp");
    if (sink_lambda * sink_lambda * (v_start - v_end) * (v_start - v_end) < 1e-18)
      return c_node * (v_start - v_end) / current;
    return c_node / (sink_lambda * current) * $ln(u_start / u_end);
  endfunction

  // node voltage a time t into a ramp that started at v_start: the inverse of ramp_time
  function automatic real ramp_voltage(real v_start, real t, real current, real c_node);
    if (sink_lambda * sink_lambda < 1e-18) return v_start - current * t / c_node;
    return sink_v + ((1.0 + sink_lambda * (v_start - sink_v)) * $exp(-sink_lambda * current * t / c_node) - 1.0)
        / sink_lambda;
  endfunction

  // comparator output from a static node
  function automatic logic static_cmp();
    return !pda && (v_sns - vrefb > cmp_offset);
  endfunction

  // phases
  logic ref_before = 1'b1;
  logic sink_before = 1'b0;
  real ramp_start = 0.0;  // ns
  real ramp_v = 0.0;
  real ramp_i = 0.0;
  real ramp_c = 1.0;
  bit ramping = 1'b0;

  // every phase-line change voids a pending trip, moves the plates and sets CMP
  always @(pda or ref_on or drv or bot or sink or sel or hold or botr) begin
    real v_drv_new, v_bot_new, v_botr_new, v_trip, c_node, t_trip, slope, q_noise, q_shared;

    ticket = ticket + 1;
    c_node = c_total();
    if (ramping) v_sns = ramp_voltage(ramp_v, ($realtime - ramp_start) * 1e-9, ramp_i, ramp_c);
    ramping = 1'b0;

    // VREFB from the buffer: gain error and offset against VREF
    vrefb = pda ? 0.0 : buf_gain * vref + buf_offset;
    v_drv_new = drv ? vrefb : 0.0;
    v_bot_new = bot ? 0.0 : vrefb;
    v_botr_new = botr ? 0.0 : vrefb;

    if (pda) begin
      // power-down: VREFB, plates and node at VSSA
      v_sns = 0.0;
    end else if (ref_on) begin
      v_sns = vrefb;
    end else begin
      // charge shared on the floating node: V = VREFB + VREFB (Cs - Cr) / Ctot after a sensor
      // conversion's DISTRIBUTION, VREFB + VREFB CREF / Ctot after the reference conversion's
      v_sns = v_sns + (c_sensor() * (v_drv_new - v_drv) + (c_ref() - cref) * (v_bot_new - v_bot)
                       + cref * (v_botr_new - v_botr)) / c_node;
    end
    v_drv = v_drv_new;
    v_bot = v_bot_new;
    v_botr = v_botr_new;

    // S_ref opens: the input-referred noise (kT/C, buf, cmp, sink) as one sample of charge
    if (ref_before && !ref_on && !pda && noise_on) begin
      q_noise = $dist_normal(seed, 0, 1000000) / 1.0e6 * noise_ff * 1e-15 * vrefb;
      v_sns = v_sns + q_noise / c_node;
    end

    cmp = static_cmp();
    if (sink && !sink_before && !pda && !ref_on) begin
      // DISCHARGE: the charge that the transfer leaves out lands as the sink connects; the ramp
      // runs to the comparator's trip level and CMP falls one delay later
      q_shared = (v_sns - vrefb) * c_node;
      v_sns = v_sns + (q_inj + q_gain * q_shared + q_bend * q_shared * q_shared) / c_node;
      cmp = static_cmp();
      ramping = 1'b1;
      ramp_start = $realtime;
      ramp_v = v_sns;
      ramp_i = i_trim();
      ramp_c = c_node;
      if (cmp) begin
        v_trip = vrefb + cmp_offset;
        slope = ramp_i * (1.0 + sink_lambda * (v_trip - sink_v)) / c_node;
        t_trip = ramp_time(v_sns, v_trip, ramp_i, c_node) + cmp_delay(slope);
        trip_ticket <= #(t_trip * 1e9) ticket;
      end
    end
    ref_before = ref_on;
    sink_before = sink;
  end

  // the trip, unless a phase change came first
  always @(trip_ticket) if (trip_ticket == ticket) cmp = 1'b0;

endmodule
