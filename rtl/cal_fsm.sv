// Calibration and start-up sequencer for lilheap. When EN rises we hold the
// pump off with both comparator inputs on VREF, wait 8 cycles, take the trim
// sign from a majority of three decisions at code zero and then set the six
// magnitude bits from the top down, one majority of three per bit. The code is
// then held, CAL is released, PUMP_EN follows 4 cycles later and READY is set
// on the first decision that finds the tap above VREF, after which the state
// registers lose their clock until EN falls or RST_N is asserted.

`timescale 1ns / 1ps

module cal_fsm (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       cmp,
    output logic [6:0] trim,
    output logic       cal,
    output logic       pump_en,
    output logic       ready
);

  localparam int SETTLE_CYCLES = 8;
  localparam int RELEASE_CYCLES = 4;

  typedef enum logic [2:0] {
    PARK,
    SETTLE,
    SIGN,
    SEARCH,
    RELEASE,
    RUN
  } state_t;

  state_t     state;
  logic [3:0] count;
  logic [1:0] vote;
  logic [1:0] ones;
  logic [2:0] bit_index;
  logic       en_sync;
  logic       cal_n;
  logic       majority;
  logic       clock_inverted;
  logic       clock_enable;
  logic       state_clock;

  // EN synchroniser
  // It runs on the free clock, so that EN falling is seen while the state
  // registers are gated. One stage is enough because the state logic after
  // it has most of a 100 ns period to absorb a late resolution.
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) en_sync <= 1'b0;
    else en_sync <= en;

  // Clock gate
  // Every register changes on the falling edge of CLK, because the comparator
  // evaluates while CLK is high and must never see TRIM or CAL move. The state
  // registers take that edge as the rising edge of the inverted clock, through
  // a gate of the dlclkp type.
  assign clock_inverted = ~clk;
  assign clock_enable   = ~ready | ~en_sync;

  cal_fsm_clock_gate clock_gate (
      .clk        (clock_inverted),
      .enable     (clock_enable),
      .gated_clock(state_clock)
  );

  // CAL is held inverted so that every register parks at zero. Verilator
  // starts all registers at zero and sees no reset edge when RST_N starts
  // low, so the d_cosim model then parks from time 0.
  assign cal = ~cal_n;

  // Majority of three, counting the current decision
  assign majority = (ones + {1'b0, cmp}) >= 2'd2;

  // Sequencer
  always_ff @(posedge state_clock or negedge rst_n) begin
    if (!rst_n) begin
      state     <= PARK;
      count     <= '0;
      vote      <= '0;
      ones      <= '0;
      bit_index <= '0;
      trim      <= '0;
      cal_n     <= 1'b0;
      pump_en   <= 1'b0;
      ready     <= 1'b0;
    end else if (!en_sync) begin
      state     <= PARK;
      count     <= '0;
      vote      <= '0;
      ones      <= '0;
      bit_index <= '0;
      trim      <= '0;
      cal_n     <= 1'b0;
      pump_en   <= 1'b0;
      ready     <= 1'b0;
    end else begin
      case (state)
        PARK: begin
          state <= SETTLE;
          count <= '0;
        end

        SETTLE: begin
          count <= count + 4'd1;
          if (count == 4'(SETTLE_CYCLES - 1)) begin
            state <= SIGN;
            vote  <= '0;
            ones  <= '0;
          end
        end

        SIGN: begin
          if (vote == 2'd2) begin
            trim[6]   <= majority;
            trim[5]   <= 1'b1;
            bit_index <= 3'd5;
            vote      <= '0;
            ones      <= '0;
            state     <= SEARCH;
          end else begin
            vote <= vote + 2'd1;
            ones <= ones + {1'b0, cmp};
          end
        end

        SEARCH: begin
          if (vote == 2'd2) begin
            vote <= '0;
            ones <= '0;
            if (majority != trim[6]) trim[bit_index] <= 1'b0;
            if (bit_index == 3'd0) begin
              cal_n <= 1'b1;
              count <= '0;
              state <= RELEASE;
            end else begin
              trim[bit_index-3'd1] <= 1'b1;
              bit_index <= bit_index - 3'd1;
            end
          end else begin
            vote <= vote + 2'd1;
            ones <= ones + {1'b0, cmp};
          end
        end

        RELEASE: begin
          count <= count + 4'd1;
          if (count == 4'(RELEASE_CYCLES - 1)) begin
            pump_en <= 1'b1;
            state   <= RUN;
          end
        end

        RUN: begin
          if (cmp) ready <= 1'b1;
        end

        default: state <= PARK;
      endcase
    end
  end

endmodule

// Glitch-free clock gate with the function of sky130_fd_sc_hd__dlclkp: the
// enable passes a latch that is open while CLK is low, and GCLK = CLK AND the
// latched enable. Synthesis takes the kit cell itself.
module cal_fsm_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated_clock
);

`ifdef SYNTHESIS
  sky130_fd_sc_hd__dlclkp_1 gate_cell (
      .CLK (clk),
      .GATE(enable),
      .GCLK(gated_clock)
  );
`else
  logic enable_latched;

  always_latch if (!clk) enable_latched = enable;

  assign gated_clock = clk & enable_latched;
`endif

endmodule
