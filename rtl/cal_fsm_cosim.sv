// d_cosim wrapper for cal_fsm. vlnggen takes the port order from the header
// that Verilator writes, which need not follow the source, so the wrapper
// has exactly one input vector and one output vector.

module cal_fsm_cosim (
    input  logic [3:0] inputs,
    output logic [9:0] outputs
);

  logic [6:0] trim;
  logic       cal;
  logic       pump_en;
  logic       ready;

  // inputs: clk rst_n en cmp, outputs: trim[6:0] cal pump_en ready
  cal_fsm core (
      .clk    (inputs[3]),
      .rst_n  (inputs[2]),
      .en     (inputs[1]),
      .cmp    (inputs[0]),
      .trim   (trim),
      .cal    (cal),
      .pump_en(pump_en),
      .ready  (ready)
  );

  assign outputs = {trim, cal, pump_en, ready};

endmodule
