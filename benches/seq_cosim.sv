// Sequencer for co-simulation in ngspice
`timescale 1ns/1ps

// d_cosim hands over each vector most significant bit first, so the pins read
// {test_en, tck, trst_n} and {tm, tsel0, tsel1, tsel2, tsel3} from the left.
module seq_cosim (
    input  logic [2:0] pins_in,
    output logic [4:0] pins_out
);
    logic       tm;
    logic [3:0] tsel;

    seq core (
        .test_en (pins_in[2]),
        .tck     (pins_in[1]),
        .trst_n  (pins_in[0]),
        .tm      (tm),
        .tsel    (tsel)
    );

    assign pins_out = {tm, tsel[0], tsel[1], tsel[2], tsel[3]};

    // load the register with ref (+preset_ref), as a power-up may leave it; the flip-flops' clear
    // takes it back to idle while test_en is low, which the RTL model does only on an edge of the clear
    initial begin
        if ($test$plusargs("preset_ref")) begin
            core.state = core.REF;
            $display("seq_cosim: register preset to ref");
        end
    end
endmodule
