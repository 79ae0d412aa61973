// Drylight-Doubler real-number model
`timescale 1ps / 1ps

// Parameters of the corner
// The testbench loads them from the block decks before the first step.
package doubler_params;
  real dt = 10e-12;          // s, one step of every block
  real temp_c;

  // Power stage, one half
  real c_fly;                // F over the macro's swing
  real r_charge;             // Ohm, charge switch and bottom pull-down
  real r_deliver;            // Ohm, bottom pull-up and delivery switch
  real c_bottom;             // F, bottom plate with the top plate floating
  real e_gate_vdd;           // J a transfer from VDD
  real e_gate_vin;           // J a transfer from VIN
  real t_charge_on;          // s, charge signal to charge switch on
  real t_charge_off;         // s, charge signal to charge switch off
  real t_deliver_on;         // s, phase edge to delivery switch on
  real t_deliver_off;        // s, phase edge to delivery switch off
  logic sharing_on = 1'b1;   // bottom plates shorted between the halves

  // Comparators
  real t_phase;              // s, top plate past VTH to DONE
  real t_phase_powerup;      // s, enable to the first possible decision
  real t_reg_rise;           // s, VDD/2 below VREF to REG
  real t_reg_fall;           // s, VDD/2 above VREF to REG low
  real vref = 0.6;           // V
  real vth_ratio = 0.9;      // VTH over VIN, the divider's ratio

  // Controller
  real t_entry;              // s, phase edge to charge signal
  real t_holdoff;            // s, phase edge to the end of the hold-off
  real t_timeout;            // s, charge signal to the time-out
  real t_done;               // s, DONE to the charge signal falling
  real t_exit;               // s, last exit condition to the phase edge
  real t_share;              // s, sharing phase

  // Supply currents
  real i_controller;         // A from VDD, idle
  real e_controller;         // J from VDD a transfer
  real i_controller_vin;     // A from VIN
  real i_phase;              // A from VDD while the phase comparator is enabled
  real i_regulation;         // A from VDD
  real i_bias;               // A from VDD
  real i_vdd_divider;        // A from VDD
  real i_vin_divider;        // A from VIN
  real i_startup_vin;        // A from VIN
  real i_startup_vdd;        // A from VDD
  real i_decap_060;          // A of decap gate current at VIN = 0.6 V
  real i_decap_080;          // A at 0.8 V
  real i_decap_100;          // A at 1.0 V
  real c_decap;              // F on VIN
  real r_decap;              // Ohm in series with c_decap
endpackage


// PV stack: one diode for the two cells
// i = light Iph - Is (exp((v + i Rs) / (N Vt)) - 1) - (v + i Rs) / Rsh, with
// Is(T) = IS exp((T / Tnom - 1) EG / (N Vt)) (T / Tnom)^(XTI / N) as ngspice has it.
module pv_stack (
  input  logic tick,
  input  real  light,
  input  real  vin,
  output real  current
);
  import doubler_params::*;

  localparam real PHOTO = 1.707e-3;        // A at 100% light
  localparam real SATURATION = 1.27e-9;    // A at 27 C
  localparam real EMISSION = 2.66;         // two cells of n = 1.33
  localparam real GAP = 2.24;              // eV, two silicon cells
  localparam real XTI = 6.0;
  localparam real SERIES = 24.0;
  localparam real SHUNT = 1.46e3;
  localparam real TNOM = 300.15;
  localparam real BOLTZMANN_Q = 8.617333e-5;

  initial current = PHOTO;

  // Solve for the current by Newton steps from the last solution
  function automatic real cell_current(real voltage, real fraction, real previous);
    real kelvin, vte, saturation, guess, junction, residual, slope;
    kelvin = temp_c + 273.15;
    vte = EMISSION * BOLTZMANN_Q * kelvin;
    saturation = SATURATION * $exp((kelvin / TNOM - 1.0) * GAP / vte + XTI / EMISSION * $ln(kelvin / TNOM));
    guess = previous;
    repeat (3) begin
      junction = voltage + guess * SERIES;
      residual = fraction * PHOTO - saturation * ($exp(junction / vte) - 1.0) - junction / SHUNT - guess;
      slope = -saturation * $exp(junction / vte) * SERIES / vte - SERIES / SHUNT - 1.0;
      guess = guess - residual / slope;
    end
    return guess;
  endfunction

  always @(posedge tick) current <= cell_current(vin, light, current);
endmodule


// Transport delay with separate rise and fall times
module edge_delay (
  input  logic tick,
  input  logic in,
  input  real  rise,
  input  real  fall,
  output logic out
);
  import doubler_params::*;

  real waited = 0.0;
  initial out = 1'b0;

  always @(posedge tick) begin
    if (in == out) waited <= 0.0;
    else if (waited + dt >= (in ? rise : fall)) begin
      out <= in;
      waited <= 0.0;
    end else waited <= waited + dt;
  end
endmodule


// One half of the power stage
// Charge: bottom at ground, i = (vin - vc) / r_charge, c_fly dvc/dt = i.
// Delivery: bottom at vin, top at vin + vc, i = (vin + vc - vdd) / r_deliver, c_fly dvc/dt = -i.
// A bottom plate lifted from vb to vin draws c_bottom (vin - vb) from VIN.
module stage_half (
  input  logic tick,
  input  logic preset,
  input  real  vc_start,
  input  logic down,
  input  logic up,
  input  logic charge,
  input  logic deliver,
  input  logic share,
  input  real  share_level,
  input  real  vin,
  input  real  vdd,
  output real  vc,
  output real  bottom,
  output real  i_vin,
  output real  i_vdd,
  output real  q_vin,
  output real  conduction,
  output real  parasitic,
  output logic charge_end,
  output real  end_ratio
);
  import doubler_params::*;

  logic up_before = 1'b0, down_before = 1'b0, share_before = 1'b0, charge_before = 1'b0;
  real i_charge, i_deliver;

  // Switch currents of this step
  always_comb begin
    i_charge = (charge && down) ? (vin - (bottom + vc)) / r_charge : 0.0;
    i_deliver = (deliver && up) ? (vin + vc - vdd) / r_deliver : 0.0;
    i_vin = i_charge + i_deliver;
    i_vdd = i_deliver;
    q_vin = (up && !up_before) ? c_bottom * (vin - bottom) : 0.0;
    conduction = i_charge * i_charge * r_charge + i_deliver * i_deliver * r_deliver;
  end

  // Plates and bottom-plate events
  // Each event's loss is the energy drawn less the change stored in c_bottom.
  always @(posedge tick) begin
    parasitic <= 0.0;
    if (preset) begin
      vc <= vc_start;
      bottom <= 0.0;
    end else begin
      vc <= vc + (i_charge - i_deliver) * dt / c_fly;
      if (up && !up_before) begin
        bottom <= vin;
        parasitic <= 0.5 * c_bottom * (vin - bottom) * (vin - bottom);
      end else if (down && !down_before) begin
        bottom <= 0.0;
        parasitic <= 0.5 * c_bottom * bottom * bottom;
      end else if (share && !share_before && sharing_on) begin
        bottom <= share_level;
        parasitic <= 0.5 * c_bottom * (bottom - share_level) * (bottom - share_level);
      end
    end
    charge_end <= charge_before && !charge;
    end_ratio <= (bottom + vc) / vin;
    up_before <= up;
    down_before <= down;
    share_before <= share;
    charge_before <= charge;
  end
endmodule


// Power stage: two halves, the sharing switch, the switch buffers
// Half A's bottom is down in S1 and up in S3, and its delivery switch follows P3; half B the reverse.
module power_stage (
  input  logic tick,
  input  logic preset,
  input  real  vc_a_start,
  input  real  vc_b_start,
  input  logic p1,
  input  logic p3,
  input  logic sh,
  input  logic cha,
  input  logic chb,
  input  real  vin,
  input  real  vdd,
  output real  i_vin,
  output real  i_vdd,
  output real  q_vin,
  output real  q_vdd,
  output real  conduction,
  output real  parasitic,
  output real  gate,
  output real  sense,
  output real  stored,
  output logic charge_end,
  output real  end_ratio
);
  import doubler_params::*;

  logic sc_a, sc_b, sd_a, sd_b, end_a, end_b, entering;
  logic cha_before = 1'b0, chb_before = 1'b0;
  real vc_a, vc_b, bottom_a, bottom_b, share_level;
  real i_vin_a, i_vin_b, i_vdd_a, i_vdd_b, q_vin_a, q_vin_b;
  real conduction_a, conduction_b, parasitic_a, parasitic_b, ratio_a, ratio_b;

  // Switch buffers
  edge_delay charge_a (.tick, .in(cha), .rise(t_charge_on), .fall(t_charge_off), .out(sc_a));
  edge_delay charge_b (.tick, .in(chb), .rise(t_charge_on), .fall(t_charge_off), .out(sc_b));
  edge_delay deliver_a (.tick, .in(p3), .rise(t_deliver_on), .fall(t_deliver_off), .out(sd_a));
  edge_delay deliver_b (.tick, .in(p1), .rise(t_deliver_on), .fall(t_deliver_off), .out(sd_b));

  // Halves
  assign share_level = 0.5 * (bottom_a + bottom_b);
  stage_half half_a (.tick, .preset, .vc_start(vc_a_start), .down(p1), .up(p3), .charge(sc_a),
                     .deliver(sd_a), .share(sh), .share_level, .vin, .vdd, .vc(vc_a), .bottom(bottom_a),
                     .i_vin(i_vin_a), .i_vdd(i_vdd_a), .q_vin(q_vin_a), .conduction(conduction_a),
                     .parasitic(parasitic_a), .charge_end(end_a), .end_ratio(ratio_a));
  stage_half half_b (.tick, .preset, .vc_start(vc_b_start), .down(p3), .up(p1), .charge(sc_b),
                     .deliver(sd_b), .share(sh), .share_level, .vin, .vdd, .vc(vc_b), .bottom(bottom_b),
                     .i_vin(i_vin_b), .i_vdd(i_vdd_b), .q_vin(q_vin_b), .conduction(conduction_b),
                     .parasitic(parasitic_b), .charge_end(end_b), .end_ratio(ratio_b));

  // Sum the halves, with the gate and bootstrap energy at each charge entry
  always_comb begin
    entering = (cha && !cha_before) || (chb && !chb_before);
    i_vin = i_vin_a + i_vin_b;
    i_vdd = i_vdd_a + i_vdd_b;
    q_vin = q_vin_a + q_vin_b + (entering ? e_gate_vin / vin : 0.0);
    q_vdd = entering ? e_gate_vdd / vdd : 0.0;
    conduction = conduction_a + conduction_b;
    parasitic = (parasitic_a + parasitic_b) / dt;
    gate = entering ? (e_gate_vin + e_gate_vdd) / dt : 0.0;
    sense = sc_a ? bottom_a + vc_a : (sc_b ? bottom_b + vc_b : 0.0);
    stored = 0.5 * c_fly * (vc_a * vc_a + vc_b * vc_b)
           + 0.5 * c_bottom * (bottom_a * bottom_a + bottom_b * bottom_b);
    charge_end = end_a || end_b;
    end_ratio = end_a ? ratio_a : ratio_b;
  end

  always @(posedge tick) begin
    cha_before <= cha;
    chb_before <= chb;
  end
endmodule


// Continuous-time comparator with its delay
// out follows (plus > minus) once the decision has held for the delay, and only
// after the comparator has been enabled for its power-up time.
module comparator (
  input  logic tick,
  input  logic enable,
  input  real  plus,
  input  real  minus,
  input  real  rise_delay,
  input  real  fall_delay,
  input  real  powerup,
  output logic out
);
  import doubler_params::*;

  real waited = 0.0, enabled_for = 0.0;
  initial out = 1'b0;

  always @(posedge tick) begin
    if (!enable) begin
      out <= 1'b0;
      waited <= 0.0;
      enabled_for <= 0.0;
    end else begin
      enabled_for <= enabled_for + dt;
      if ((plus > minus) == out || enabled_for < powerup) waited <= 0.0;
      else if (waited + dt >= (out ? fall_delay : rise_delay)) begin
        out <= ~out;
        waited <= 0.0;
      end else waited <= waited + dt;
    end
  end
endmodule


// Self-timed controller, S1 to S4
// S1 and S3 end when the hold-off is over, the charge has ended (DONE or the
// time-out) and REG is asserted; S2 and S4 last the sharing time. Reset holds S2.
module controller (
  input  logic tick,
  input  logic run,
  input  logic request,
  input  logic done,
  output logic p1,
  output logic p3,
  output logic sh,
  output logic cha,
  output logic chb,
  output logic pen,
  output logic entry,
  output logic timed_out
);
  import doubler_params::*;

  typedef enum logic [1:0] {S1, S2, S3, S4} phase_t;
  phase_t phase = S2;
  real in_phase = 0.0, charging = 0.0, ending = 0.0, leaving = 0.0;
  logic charge_on = 1'b0, charged = 1'b0, done_seen = 1'b0, exit_armed = 1'b0;

  assign p1 = (phase == S1);
  assign p3 = (phase == S3);
  assign sh = (phase == S2) || (phase == S4);
  assign cha = p1 && charge_on;
  assign chb = p3 && charge_on;
  assign pen = charge_on && !done_seen;

  always @(posedge tick) begin
    entry <= 1'b0;
    timed_out <= 1'b0;
    if (!run) begin
      phase <= S2;
      in_phase <= 0.0;
      charge_on <= 1'b0;
      charged <= 1'b0;
      done_seen <= 1'b0;
      exit_armed <= 1'b0;
    end else if (phase == S1 || phase == S3) begin
      in_phase <= in_phase + dt;

      // Charge signal, DONE and the time-out
      if (!charge_on && !charged && in_phase >= t_entry) begin
        charge_on <= 1'b1;
        charging <= 0.0;
      end
      if (charge_on) begin
        charging <= charging + dt;
        if (done && !done_seen) begin
          done_seen <= 1'b1;
          ending <= 0.0;
        end
        if (done_seen) ending <= ending + dt;
        if (done_seen && ending + dt >= t_done) begin
          charge_on <= 1'b0;
          charged <= 1'b1;
        end else if (!done_seen && charging + dt >= t_timeout) begin
          charge_on <= 1'b0;
          charged <= 1'b1;
          timed_out <= 1'b1;
        end
      end

      // Exit once the last condition holds
      if (!exit_armed && charged && request && in_phase >= t_holdoff) begin
        exit_armed <= 1'b1;
        leaving <= 0.0;
      end
      if (exit_armed) begin
        leaving <= leaving + dt;
        if (leaving + dt >= t_exit) begin
          phase <= (phase == S1) ? S2 : S4;
          in_phase <= 0.0;
          exit_armed <= 1'b0;
        end
      end
    end else begin
      in_phase <= in_phase + dt;
      if (in_phase + dt >= t_share) begin
        phase <= (phase == S2) ? S3 : S1;
        in_phase <= 0.0;
        charged <= 1'b0;
        done_seen <= 1'b0;
        entry <= 1'b1;
      end
    end
  end
endmodule


// The macro: blocks wired as in the netlist
// Currents are those that the macro draws from VIN and delivers into VDD in this
// step, and charges those that it moves at this step's edge.
module doubler (
  input  logic tick,
  input  logic preset,
  input  logic en,
  input  real  vin,
  input  real  vdd,
  input  real  vc_a_start,
  input  real  vc_b_start,
  output real  i_vin,
  output real  i_vdd,
  output real  q_vin,
  output real  q_vdd,
  output real  conduction,
  output real  parasitic,
  output real  gate,
  output real  control,
  output real  other,
  output real  stored,
  output logic p1,
  output logic reg_out,
  output logic entry,
  output logic timed_out,
  output logic charge_end,
  output real  end_ratio
);
  import doubler_params::*;

  logic p3, sh, cha, chb, pen, done;
  real i_stage_vin, i_stage_vdd, q_stage_vin, q_stage_vdd, sense, i_decap;
  real i_control_vdd, i_control_vin, i_other_vdd, i_other_vin;

  // Power stage and controller
  power_stage stage (.tick, .preset, .vc_a_start, .vc_b_start, .p1, .p3, .sh, .cha, .chb, .vin, .vdd,
                     .i_vin(i_stage_vin), .i_vdd(i_stage_vdd), .q_vin(q_stage_vin), .q_vdd(q_stage_vdd),
                     .conduction, .parasitic, .gate, .sense, .stored, .charge_end, .end_ratio);
  controller control_logic (.tick, .run(en), .request(reg_out), .done, .p1, .p3, .sh, .cha, .chb, .pen,
                            .entry, .timed_out);

  // Regulation comparator: REG when VDD/2 is below VREF
  comparator regulation (.tick, .enable(en), .plus(vref), .minus(0.5 * vdd), .rise_delay(t_reg_rise),
                         .fall_delay(t_reg_fall), .powerup(0.0), .out(reg_out));

  // Phase comparator: DONE when the charging top plate passes 0.9 VIN
  comparator phase (.tick, .enable(pen), .plus(sense), .minus(vth_ratio * vin), .rise_delay(t_phase),
                    .fall_delay(0.0), .powerup(t_phase_powerup), .out(done));

  // Interpolate the decap's gate current in log between the deck's points
  always_comb begin
    if (vin < 0.8)
      i_decap = i_decap_060 * $exp((vin - 0.6) / 0.2 * $ln(i_decap_080 / i_decap_060));
    else
      i_decap = i_decap_080 * $exp((vin - 0.8) / 0.2 * $ln(i_decap_100 / i_decap_080));
  end

  // Sum the block currents
  // Control is the comparators, controller, bias and dividers; other is the decap and start-up.
  always_comb begin
    i_control_vdd = i_bias + i_vdd_divider + i_regulation + (pen ? i_phase : 0.0) + i_controller;
    i_control_vin = i_vin_divider + i_controller_vin;
    i_other_vdd = i_startup_vdd;
    i_other_vin = i_decap + i_startup_vin;
    i_vin = i_stage_vin + i_control_vin + i_other_vin;
    i_vdd = i_stage_vdd - i_control_vdd - i_other_vdd;
    q_vin = q_stage_vin;
    q_vdd = q_stage_vdd + (entry ? e_controller / vdd : 0.0);
    control = i_control_vdd * vdd + i_control_vin * vin + (entry ? e_controller / dt : 0.0);
    other = i_other_vdd * vdd + i_other_vin * vin;
  end
endmodule
