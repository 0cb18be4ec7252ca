// Test-bus sequencer, one bias branch at a time onto tbus
`timescale 1ns / 1ps

module seq (
    input  logic       test_en,
    input  logic       tck,
    input  logic       trst_n,
    output logic       tm,
    output logic [3:0] tsel
);

  // The state is one-hot on the four selects, so each tsel line comes straight from a register.
  typedef enum logic [3:0] {
    IDLE   = 4'b0000,
    REF    = 4'b0001,
    TAIL_A = 4'b0010,
    TAIL_B = 4'b0100,
    BUF    = 4'b1000
  } state_t;

  state_t state, state_next;

  // next branch
  always_comb begin
    case (state)
      IDLE:    state_next = REF;
      REF:     state_next = TAIL_A;
      TAIL_A:  state_next = TAIL_B;
      TAIL_B:  state_next = BUF;
      default: state_next = IDLE;
    endcase
  end

  // register clear
  // The clear acts without tck, because the tester may stop tck before it lowers test_en and must
  // find idle when it raises test_en again. It drives the flip-flops' reset pins, as trst_n alone did.
  logic clear_n;
  assign clear_n = trst_n & test_en;

  // state register
  always_ff @(posedge tck or negedge clear_n) begin
    if (!clear_n) state <= IDLE;
    else state <= state_next;
  end

  // output gating
  // An AND with test_en gives 0, not X, before the clear has reached a register at its power-up value.
  // tm is high in every state, idle included, so it follows test_en alone.
  always_comb begin
    tm   = test_en;
    tsel = state & {4{test_en}};
  end

endmodule
