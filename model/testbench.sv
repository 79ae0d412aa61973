// Drylight-Doubler model testbench
`timescale 1ps / 1ps

`define LOAD(name) \
  if (!$value$plusargs(`"name=%f`", name)) begin \
    $display("model: error, no +%s", `"name`"); \
    missing = 1; \
  end

module testbench;
  import doubler_params::*;

  localparam real C_LOAD = 2e-9;
  localparam real VDD_TARGET = 1.2;

  logic tick = 1'b0, preset = 1'b1, en = 1'b1, missing = 1'b0, stepping;
  real light, light_low, load_uw, r_load, settle, window_min, stop, step_down, step_up, error_from;
  real record_step, vin_start, vdd_start;
  real light_now, vin, vin_decap, vdd, i_pv, i_vin, i_vdd, q_vin, q_vdd, decap_loss;
  real conduction, parasitic, gate, control, other, stored, end_ratio, now;
  logic p1, reg_out, entry, timed_out, charge_end, p1_before = 1'b0, reg_before = 1'b0;
  integer window_transfers, no_sharing, record_file = 0;
  string record_path;

  // Window sums
  logic in_window = 1'b0;
  integer transfers = 0, timeouts = 0, charges = 0, request_transfers = 0, most_transfers = 0;
  real t_open, e_pv, e_load, e_conduction, e_parasitic, e_gate, e_control, e_other, vdd_integral, vin_integral;
  real stored_open, end_low, end_high, error_high, next_record;

  pv_stack cells (.tick, .light(light_now), .vin, .current(i_pv));
  doubler dut (.tick, .preset, .en, .vin, .vdd, .vc_a_start(0.9 * vin_start), .vc_b_start(vdd_start - vin_start),
               .i_vin, .i_vdd, .q_vin, .q_vdd, .conduction, .parasitic, .gate, .control, .other, .stored,
               .p1, .reg_out, .entry, .timed_out, .charge_end, .end_ratio);

  function automatic real energy_stored();
    return 0.5 * c_decap * vin_decap * vin_decap + 0.5 * C_LOAD * vdd * vdd + stored;
  endfunction

  // Load the corner and the run
  initial begin
    `LOAD(temp_c)
    `LOAD(c_fly) `LOAD(r_charge) `LOAD(r_deliver) `LOAD(c_bottom) `LOAD(e_gate_vdd) `LOAD(e_gate_vin)
    `LOAD(t_charge_on) `LOAD(t_charge_off) `LOAD(t_deliver_on) `LOAD(t_deliver_off)
    `LOAD(t_phase) `LOAD(t_phase_powerup) `LOAD(t_reg_rise) `LOAD(t_reg_fall)
    `LOAD(t_entry) `LOAD(t_holdoff) `LOAD(t_timeout) `LOAD(t_done) `LOAD(t_exit) `LOAD(t_share)
    `LOAD(i_controller) `LOAD(e_controller) `LOAD(i_controller_vin) `LOAD(i_phase) `LOAD(i_regulation)
    `LOAD(i_bias) `LOAD(i_vdd_divider) `LOAD(i_vin_divider) `LOAD(i_startup_vin) `LOAD(i_startup_vdd)
    `LOAD(i_decap_060) `LOAD(i_decap_080) `LOAD(i_decap_100) `LOAD(c_decap) `LOAD(r_decap)
    `LOAD(light) `LOAD(load_uw) `LOAD(settle) `LOAD(window_min) `LOAD(stop) `LOAD(vin_start)
    if (!$value$plusargs("window_transfers=%d", window_transfers)) window_transfers = 16;
    if (!$value$plusargs("light_low=%f", light_low)) light_low = light;
    if (!$value$plusargs("step_down=%f", step_down)) step_down = 1.0;
    if (!$value$plusargs("step_up=%f", step_up)) step_up = 1.0;
    if (!$value$plusargs("error_from=%f", error_from)) error_from = settle;
    if (!$value$plusargs("record_step=%f", record_step)) record_step = 10e-9;
    if ($value$plusargs("no_sharing=%d", no_sharing)) sharing_on = 1'b0;
    if ($value$plusargs("record=%s", record_path)) begin
      record_file = $fopen(record_path, "w");
      $fwrite(record_file, "time_us,light,vin,vdd\n");
    end
    if (missing) $fatal(1, "model: parameters missing");

    stepping = step_up < 1.0;
    light_now = light;
    vdd_start = VDD_TARGET;
    vin = vin_start;
    vin_decap = vin_start;
    vdd = vdd_start;
    r_load = VDD_TARGET * VDD_TARGET / (load_uw * 1e-6);
    now = 0.0;
    next_record = 0.0;
    error_high = 0.0;
    $display("model: %0.1f uW at %0.0f%% light, %0.1f C", load_uw, 100 * light, temp_c);
    #10 preset = 1'b0;
  end

  always #5 tick = ~tick;

  // Step the two supply nodes
  // VIN is the decap's charge plus the drop on its series resistance, which carries
  // every current that the cells do not.
  assign decap_loss = (i_pv - i_vin) * (i_pv - i_vin) * r_decap;
  always @(posedge tick) begin
    if (!preset) begin
      vin_decap <= vin_decap + ((i_pv - i_vin) * dt - q_vin) / c_decap;
      vin <= vin_decap + ((i_pv - i_vin) * dt - q_vin) / c_decap + (i_pv - i_vin) * r_decap;
      vdd <= vdd + ((i_vdd - vdd / r_load) * dt - q_vdd) / C_LOAD;
    end
    now <= now + dt;
  end

  // Step the light
  always @(posedge tick) begin
    light_now <= (now >= step_down && now < step_up) ? light_low : light;
  end

  // Measure over whole transfer periods
  // The window opens and closes at entries of S1, so both halves are in the same state.
  always @(posedge tick) begin
    p1_before <= p1;
    reg_before <= reg_out;
    if (now >= error_from && abs_error() > error_high) error_high <= abs_error();
    if (record_file != 0 && now >= next_record) begin
      $fwrite(record_file, "%.5f,%.4f,%.6f,%.6f\n", now * 1e6, light_now, vin, vdd);
      next_record <= next_record + record_step;
    end

    if (in_window) begin
      e_pv <= e_pv + vin * i_pv * dt;
      e_load <= e_load + vdd * vdd / r_load * dt;
      e_conduction <= e_conduction + conduction * dt;
      e_parasitic <= e_parasitic + parasitic * dt;
      e_gate <= e_gate + gate * dt;
      e_control <= e_control + control * dt;
      e_other <= e_other + (other + decap_loss) * dt;
      vdd_integral <= vdd_integral + vdd * dt;
      vin_integral <= vin_integral + vin * dt;
      if (entry) transfers <= transfers + 1;

      // Count the transfers from one rise of REG to the next
      if (reg_out && !reg_before) request_transfers <= entry ? 1 : 0;
      else if (entry) begin
        request_transfers <= request_transfers + 1;
        if (request_transfers + 1 > most_transfers) most_transfers <= request_transfers + 1;
      end
      if (timed_out) timeouts <= timeouts + 1;
      if (charge_end) begin
        charges <= charges + 1;
        if (end_ratio < end_low) end_low <= end_ratio;
        if (end_ratio > end_high) end_high <= end_ratio;
      end
    end

    if (p1 && !p1_before) begin
      if (!in_window && !stepping && now >= settle) begin
        in_window <= 1'b1;
        t_open <= now;
        stored_open <= energy_stored();
        e_pv <= 0.0;
        e_load <= 0.0;
        e_conduction <= 0.0;
        e_parasitic <= 0.0;
        e_gate <= 0.0;
        e_control <= 0.0;
        e_other <= 0.0;
        vdd_integral <= 0.0;
        vin_integral <= 0.0;
        transfers <= 0;
        request_transfers <= 0;
        most_transfers <= 0;
        timeouts <= 0;
        charges <= 0;
        end_low <= 10.0;
        end_high <= 0.0;
      end else if (in_window && transfers >= window_transfers && now - t_open >= window_min) begin
        report();
        $finish;
      end
    end

    if (now >= stop) begin
      if (stepping) begin
        $display("light_step_mv = %.6g", 1e3 * error_high);
        $finish;
      end else
        $fatal(1, "model: error, no window of %0d transfers by %.3g us", window_transfers, stop * 1e6);
    end
  end

  function automatic real abs_error();
    return (vdd > VDD_TARGET) ? vdd - VDD_TARGET : VDD_TARGET - vdd;
  endfunction

  // Print the window's figures
  // The balance is the input energy less the load, every loss and the change of stored energy.
  task automatic report();
    real span, balance;
    span = now - t_open;
    balance = e_pv - e_load - e_conduction - e_parasitic - e_gate - e_control - e_other
            - (energy_stored() - stored_open);
    $display("vdd_mean = %.6g", vdd_integral / span);
    $display("efficiency_pct = %.6g", 100 * e_load / e_pv);
    $display("input_uw = %.6g", 1e6 * e_pv / span);
    $display("output_uw = %.6g", 1e6 * e_load / span);
    $display("conduction_uw = %.6g", 1e6 * e_conduction / span);
    $display("parasitic_uw = %.6g", 1e6 * e_parasitic / span);
    $display("gate_uw = %.6g", 1e6 * e_gate / span);
    $display("control_uw = %.6g", 1e6 * e_control / span);
    $display("other_uw = %.6g", 1e6 * e_other / span);
    $display("balance_pct = %.6g", 100 * balance / e_pv);
    $display("vin_mean = %.6g", vin_integral / span);
    $display("freq_khz = %.6g", 1e-3 * transfers / span);
    $display("transfers = %0d", transfers);
    $display("window_us = %.6g", 1e6 * span);
    $display("charge_end_low = %.6g", end_low);
    $display("charge_end_high = %.6g", end_high);
    $display("timeouts = %0d", timeouts);
    $display("transfers_per_request = %0d", most_transfers);
  endtask
endmodule
