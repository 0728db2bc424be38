// Ramps the cascode DAC code on every enable and disable, and backs it off on overvoltage.
`timescale 1ns/1ps

module pa_sequencer (
  input  logic       clk,
  input  logic       rst_n,     // asynchronous power-on reset
  input  logic       en,
  input  logic [5:0] target,
  input  logic       ovp,       // asynchronous, from pa_ovp
  output logic       bias_en,
  output logic       rf_en,
  output logic [5:0] code,
  output logic       ready,
  output logic       limit
);

  // STATES
  typedef enum logic [2:0] {
    OFF  = 3'd0,
    BIAS = 3'd1,
    RAMP = 3'd2,
    ON   = 3'd3,
    DOWN = 3'd4
  } state_t;

  localparam logic [5:0] BIAS_LAST = 6'd47;  // 48 clocks, 1.5 us at 32 MHz
  localparam logic [5:0] NO_CEILING = 6'd63;

  state_t     state, state_next;
  logic [5:0] count, count_next;
  logic [5:0] code_next;
  logic [5:0] ceiling, ceiling_next;
  logic       limit_next;

  // CLOCK GATE
  // A behavioural latch and AND rather than a dlclkp instance, so that Icarus and Yosys read the
  // same code. Yosys maps them to a dlxtn latch and one AND gate, glitch-free because the latch
  // only follows its input while CLK is low.
  logic clock_enable, enable_latched, gated_clk;

  assign clock_enable = en | (state != OFF);

  always_latch
    if (!clk) enable_latched <= clock_enable;

  assign gated_clk = clk & enable_latched;

  // SYNCHRONISERS
  logic [1:0] en_sync, ovp_sync;
  logic [5:0] target_meta, target_sync, target_last;
  logic       enabled, overvoltage, target_stable;

  always_ff @(posedge gated_clk or negedge rst_n)
    if (!rst_n) begin
      en_sync     <= '0;
      ovp_sync    <= '0;
      target_meta <= '0;
      target_sync <= '0;
      target_last <= '0;
    end else begin
      en_sync     <= {en_sync[0], en};
      ovp_sync    <= {ovp_sync[0], ovp};
      target_meta <= target;
      target_sync <= target_meta;
      target_last <= target_sync;
    end

  assign enabled       = en_sync[1];
  assign overvoltage   = ovp_sync[1];
  assign target_stable = (target_sync == target_last);

  // GOAL
  // CODE never exceeds the ceiling: it rises only toward the goal, and a back-off sets the
  // ceiling to the new code.
  logic [5:0] goal, backed_off;

  assign goal       = (ceiling < target_sync) ? ceiling : target_sync;
  assign backed_off = (code == '0) ? '0 : code - 6'd1;

  // NEXT STATE
  // Every register holds its value in OFF with EN low, so a clipped first pulse of the gated
  // clock can disturb only the synchronisers.
  always_comb begin
    state_next   = state;
    code_next    = code;
    count_next   = '0;
    ceiling_next = enabled ? ceiling : NO_CEILING;

    case (state)
      OFF:
        if (enabled) state_next = BIAS;

      BIAS:
        if (!enabled) state_next = OFF;
        else if (count == BIAS_LAST) state_next = RAMP;
        else count_next = count + 6'd1;

      RAMP:
        if (!enabled) state_next = DOWN;
        else if (overvoltage) begin
          code_next    = backed_off;
          ceiling_next = backed_off;
        end else if (target_stable) begin
          if (code == goal) state_next = ON;
          else if (code < goal) code_next = code + 6'd1;
          else code_next = code - 6'd1;
        end

      // a back-off keeps ON and READY
      ON:
        if (!enabled) state_next = DOWN;
        else if (overvoltage) begin
          code_next    = backed_off;
          ceiling_next = backed_off;
        end else if (target_stable && goal != code) state_next = RAMP;

      DOWN:
        if (enabled) state_next = RAMP;
        else if (code == '0) state_next = OFF;
        else code_next = code - 6'd1;

      default:
        state_next = OFF;
    endcase

    // LIMIT holds while TARGET's two samples disagree, so a split write cannot pulse it.
    if (target_stable) limit_next = (ceiling_next < target_sync);
    else limit_next = limit & enabled;
  end

  // REGISTERS
  always_ff @(posedge gated_clk or negedge rst_n)
    if (!rst_n) begin
      state   <= OFF;
      count   <= '0;
      code    <= '0;
      ceiling <= NO_CEILING;
      bias_en <= 1'b0;
      rf_en   <= 1'b0;
      ready   <= 1'b0;
      limit   <= 1'b0;
    end else begin
      state   <= state_next;
      count   <= count_next;
      code    <= code_next;
      ceiling <= ceiling_next;
      bias_en <= (state_next != OFF);
      rf_en   <= (state_next == RAMP) || (state_next == ON) || (state_next == DOWN);
      ready   <= (state_next == ON);
      limit   <= limit_next;
    end

endmodule
