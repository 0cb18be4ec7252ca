// Self-checking bench of the test-bus sequencer
`timescale 1ns / 1ps

module seq_tb;

  localparam int RandomSteps = 4000;

  logic test_en, tck, trst_n;
  logic tm;
  logic [3:0] tsel;

  seq dut (
      .test_en(test_en),
      .tck(tck),
      .trst_n(trst_n),
      .tm(tm),
      .tsel(tsel)
  );

  // reference model
  // Branch 0 is idle, 1 to 4 are ref, tail_a, tail_b and buf. The register is unknown until
  // trst_n or test_en is first low, and either one clears it at once, without tck.
  int branch;
  bit known;
  int failures;
  int checks;
  int seed;

  function automatic logic [4:0] expected();
    logic [3:0] select;
    select = (branch == 0) ? 4'b0000 : 4'(1 << (branch - 1));
    return test_en ? {1'b1, select} : 5'b00000;
  endfunction

  task automatic check(input string step);
    logic [4:0] want, got;
    want = expected();
    got = {tm, tsel};
    checks++;
    // Before the first clear only test_en low is driven, where every output must already be 0.
    if (!known && test_en) begin
      $display("error at %0t ns (%s): test_en high with the model unknown", $time, step);
      failures++;
    end else if ($isunknown(got) || got !== want) begin
      failures++;
      if (failures <= 20)
        $display("failure at %0t ns (%s): tm tsel = %b %b, expected %b %b", $time, step, got[4],
                 got[3:0], want[4], want[3:0]);
    end
  endtask

  // stimulus steps
  // Inputs change while tck is low, 2 ns or more from any rising edge. Only test_en also falls and
  // rises while tck is high, 1 ns or more from either edge.
  task automatic clock();
    #2 tck = 1;
    if (trst_n && test_en) branch = (branch + 1) % 5;
    #1 check("tck rise");
    #2 tck = 0;
    #1 check("tck fall");
  endtask

  task automatic set_test_en(input logic value);
    #1 test_en = value;
    if (!value) begin
      branch = 0;
      known  = 1;
    end
    #1 check(value ? "test_en rise" : "test_en fall");
  endtask

  // test_en low and high again while tck is high, away from both edges
  task automatic clock_with_test_en_pulse();
    #2 tck = 1;
    if (trst_n && test_en) branch = (branch + 1) % 5;
    #1 check("tck rise");
    test_en = 0;
    branch = 0;
    known = 1;
    #1 check("test_en fall, tck high");
    #1 tck = 0;
    #1 check("tck fall, test_en low");
    set_test_en(1);
  endtask

  task automatic reset_pulse();
    #1 trst_n = 0;
    branch = 0;
    known  = 1;
    #1 check("trst_n low");
    #1 trst_n = 1;
    #1 check("trst_n high");
  endtask

  task automatic reset_hold();
    #1 trst_n = 0;
    branch = 0;
    known  = 1;
    #1 check("trst_n held low");
  endtask

  task automatic reset_release();
    #1 trst_n = 1;
    #1 check("trst_n released");
  endtask

  int choice;

  initial begin
    // %t in whole nanoseconds, as the messages say
    $timeformat(-9, 0, "", 0);
    failures = 0;
    checks = 0;
    known = 0;
    branch = 0;
    seed = 7;
    void'($value$plusargs("seed=%d", seed));

    // power-up without trst_n
    // test_en is still unknown at time 0 and falls 1 ns later, so the clear does not race the
    // start of the register's process. Once test_en has been low, test_en high must give idle.
    tck = 0;
    trst_n = 1;
    #1 if (!$isunknown(dut.state)) $display("note: the register was not unknown at power-up");
    test_en = 0;
    branch = 0;
    known = 1;
    #4 check("power-up, test_en low");
    set_test_en(1);
    repeat (2) clock();
    set_test_en(0);

    // reset test
    #1 trst_n = 0;
    #1 begin
      branch = 0;
      known  = 1;
      check("first reset");
    end
    #1 trst_n = 1;
    #1 check("after first reset");

    // directed sequence
    // two whole rounds, then test_en falls in tail_b and rises again
    set_test_en(1);
    repeat (10) clock();
    repeat (3) clock();
    set_test_en(0);
    clock();
    set_test_en(1);
    repeat (3) clock();
    // reset between clocks in tail_b, with test_en high
    reset_pulse();
    clock();
    clock();
    // reset held over a clock edge
    reset_hold();
    clock();
    reset_release();
    repeat (6) clock();
    // test_en low over several clocks
    set_test_en(0);
    repeat (3) clock();
    set_test_en(1);
    repeat (5) clock();

    // test_en low and high again with no tck edge between
    // From tail_a the register must come back at idle, so the tester reads idle first.
    set_test_en(0);
    reset_pulse();
    set_test_en(1);
    repeat (2) clock();
    set_test_en(0);
    set_test_en(1);
    repeat (3) clock();
    // the same from every state, twice over without a clock
    set_test_en(0);
    set_test_en(1);
    for (int steps = 0; steps < 5; steps++) begin
      repeat (steps) clock();
      set_test_en(0);
      set_test_en(1);
      set_test_en(0);
      set_test_en(1);
    end

    // test_en falling between clock edges
    // It falls and rises again while tck is high, so the next rising edge must give ref.
    repeat (3) clock();
    repeat (5) begin
      clock_with_test_en_pulse();
      repeat (2) clock();
    end
    // test_en falls while tck is high and stays low over the falling edge and the next clock
    #2 tck = 1;
    branch = (branch + 1) % 5;
    #1 check("tck rise");
    set_test_en(0);
    #1 tck = 0;
    #1 check("tck fall, test_en low");
    clock();
    set_test_en(1);
    repeat (3) clock();

    // random sequence
    repeat (RandomSteps) begin
      choice = $unsigned($random(seed)) % 100;
      if (choice < 60) clock();
      else if (choice < 72) set_test_en(~test_en);
      else if (choice < 75 && test_en) clock_with_test_en_pulse();
      else if (choice < 85) reset_pulse();
      else if (choice < 92 && trst_n) reset_hold();
      else if (!trst_n) reset_release();
      else clock();
    end

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
