// Control logic of the droop detector. The logic runs while EN and PORB, the power-on reset
// from fd_por, are both high, and every flop is cleared otherwise, so EN may be tied high. The
// enable passes through a two-flop synchronizer to become DIVEN, which powers the divider and
// selects its tap (SEL) and capacitor bank (CB) from THR. A counter then raises CLKEN after 511
// cycles, and fd_clkbuf samples it on the next falling edge of CLK, so the tap settles for 512
// cycles before the comparator clock starts. Every flop runs on the falling edge of a gated copy
// of CLK, which stops once CLKEN is high or EN is low, so no flop toggles in steady state.
module fd_ctrl (
    input  logic        CLK,
    input  logic        EN,
    input  logic        PORB,
    input  logic [3:0]  THR,
    output logic        DIVEN,
    output logic        CLKEN,
    output logic [15:0] SEL,
    output logic [3:0]  CB
);

    // enable
    // PORB clears every flop while the supply comes up, so EN may rise with the supply or be
    // tied high.
    logic enable;

    assign enable = EN & PORB;

    // clock gate
    // CLK must enter this gate and nothing else, so that a disabled block only leaks. CLKEN
    // closes the gate while CLK is low. A CLKEN that arrives late only lets one more pulse
    // through, which changes nothing because settle_done holds and CLKEN reloads a 1. PORB stays
    // out of the gate, which keeps the gate a single AND2 in synthesis. The flops are held
    // cleared while PORB is low anyway.
    (* keep *) logic clock_run;
    logic            logic_clock;

    assign clock_run   = EN & ~CLKEN;
    assign logic_clock = CLK & clock_run;

    // enable synchronizer
    logic enable_meta;

    always_ff @(negedge logic_clock or negedge enable) begin
        if (!enable) begin
            enable_meta <= 1'b0;
            DIVEN       <= 1'b0;
        end else begin
            enable_meta <= 1'b1;
            DIVEN       <= enable_meta;
        end
    end

    // tap settling counter
    // A 10-bit LFSR steps once per cycle while DIVEN is high, and its state is decoded in two
    // registered stages so that every path stays short at 500 MHz. SETTLE_STATE is the state
    // 508 steps after reset, so CLKEN rises on the 511th falling edge after DIVEN and fd_clkbuf
    // starts the comparator clock after the 512th.
    localparam logic [9:0] SETTLE_STATE = 10'b11_0001_1111;

    logic [9:0] settle_lfsr;
    logic [2:0] settle_match;
    logic       settle_done;

    always_ff @(negedge logic_clock or negedge enable) begin
        if (!enable) begin
            settle_lfsr  <= '0;
            settle_match <= '0;
            settle_done  <= 1'b0;
            CLKEN        <= 1'b0;
        end else begin
            settle_lfsr  <= {settle_lfsr[8:0], DIVEN & (settle_lfsr[9] ~^ settle_lfsr[6])};
            settle_match <= {settle_lfsr[9:7] == SETTLE_STATE[9:7],
                             settle_lfsr[6:4] == SETTLE_STATE[6:4],
                             settle_lfsr[3:0] == SETTLE_STATE[3:0]};
            settle_done  <= settle_done | (&settle_match);
            CLKEN        <= settle_done;
        end
    end

    // tap select and capacitor bank
    always_comb begin
        SEL = '0;
        if (DIVEN)
            SEL[THR] = 1'b1;
    end

    assign CB = DIVEN ? THR : 4'd0;

endmodule
