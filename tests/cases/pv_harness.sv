// PV stack sweep for the model's tests
`timescale 1ps / 1ps

module pv_harness;
  import doubler_params::*;

  logic tick = 1'b0;
  real light, vin, current, best_power, best_voltage, short_current, open_voltage, previous;

  pv_stack cells (.tick, .light, .vin, .current);

  always #5 tick = ~tick;

  // Sweep VIN in 0.5 mV steps, ten steps of the solver at each
  initial begin
    temp_c = 27.0;
    if (!$value$plusargs("light=%f", light)) $fatal(1, "no +light");
    best_power = 0.0;
    open_voltage = -1.0;
    previous = 1.0;
    for (vin = 0.0; vin <= 1.1; vin += 0.5e-3) begin
      repeat (10) @(posedge tick);
      if (vin == 0.0) short_current = current;
      if (vin * current > best_power) begin
        best_power = vin * current;
        best_voltage = vin;
      end
      if (previous > 0.0 && current <= 0.0 && open_voltage < 0.0) open_voltage = vin;
      previous = current;
    end
    $display("isc_ma = %.6g", 1e3 * short_current);
    $display("voc_mv = %.6g", 1e3 * open_voltage);
    $display("vmpp_mv = %.6g", 1e3 * best_voltage);
    $display("pmpp_uw = %.6g", 1e6 * best_power);
    $finish;
  end
endmodule
