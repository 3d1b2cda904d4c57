// ============================================================================
// kerint_seq.sv  reset, integrate and hold sequencer
// ============================================================================

`timescale 1ns / 1ps

module kerint_seq (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [11:0] period,
    input  logic [2:0]  gap,
    input  logic        cds,
    output logic        reset_on,
    output logic        shunt_on,
    output logic        hold,
    output logic        first
);

    // ------------------------------------------------------------------------
    // Phase lengths
    // ------------------------------------------------------------------------

    localparam logic [11:0] RESET_CYCLES = 12'd128;
    localparam logic [11:0] HOLD_CYCLES  = 12'd32;
    localparam logic [11:0] FIRST_CYCLES = 12'd32;

    localparam logic [1:0] PHASE_RESET     = 2'd0;
    localparam logic [1:0] PHASE_INTEGRATE = 2'd1;
    localparam logic [1:0] PHASE_HOLD      = 2'd2;
    localparam logic [1:0] PHASE_GAP       = 2'd3;

    logic        cds_cycle;
    logic [11:0] gap_cycles;
    logic [11:0] least_cycles;
    logic [11:0] integrate_cycles;

    // A gap of 0 would let S2 close in the same edge as S1 opens, so it is
    // taken as 1, and integration always outlasts the gap so that hold rises
    // after shunt_on. In CDS mode it outlasts first too, so that hold rises
    // after first; a gap of at most 7 lies inside that floor of 33.
    always_comb begin
        gap_cycles       = (gap == 3'd0) ? 12'd1 : {9'd0, gap};
        least_cycles     = cds_cycle ? FIRST_CYCLES + 12'd1 : gap_cycles + 12'd1;
        integrate_cycles = (period > least_cycles) ? period : least_cycles;
    end

    // ------------------------------------------------------------------------
    // Phase counter and registered outputs
    // ------------------------------------------------------------------------
    // count holds the number of the next edge within the phase, so a phase
    // of n cycles ends on the edge at which count equals n. The comparisons
    // use >= so that a pin change in mid-phase cannot run the counter round.
    //
    // cds is taken into cds_cycle on the first clock edge of each reset
    // phase, the edge after the one that raises reset_on or the first edge
    // after rst_n rises. A change of cds therefore acts from the next cycle,
    // and first and the integration length never follow it mid-cycle.

    logic [1:0]  phase;
    logic [11:0] count;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase     <= PHASE_RESET;
            count     <= 12'd1;
            cds_cycle <= 1'b0;
            reset_on  <= 1'b1;
            shunt_on  <= 1'b0;
            hold      <= 1'b0;
            first     <= 1'b0;
        end else begin
            count <= count + 12'd1;

            case (phase)
                PHASE_RESET: begin
                    if (count == 12'd1)
                        cds_cycle <= cds;
                    if (count >= RESET_CYCLES) begin
                        phase    <= PHASE_INTEGRATE;
                        count    <= 12'd1;
                        reset_on <= 1'b0;
                    end
                end

                PHASE_INTEGRATE: begin
                    if (count >= gap_cycles)
                        shunt_on <= 1'b1;
                    if (cds_cycle && count >= FIRST_CYCLES)
                        first <= 1'b1;
                    if (count >= integrate_cycles) begin
                        phase <= PHASE_HOLD;
                        count <= 12'd1;
                        hold  <= 1'b1;
                    end
                end

                PHASE_HOLD: begin
                    if (count >= HOLD_CYCLES) begin
                        phase    <= PHASE_GAP;
                        count    <= 12'd1;
                        shunt_on <= 1'b0;
                        hold     <= 1'b0;
                        first    <= 1'b0;
                    end
                end

                default: begin
                    if (count >= gap_cycles) begin
                        phase    <= PHASE_RESET;
                        count    <= 12'd1;
                        reset_on <= 1'b1;
                    end
                end
            endcase
        end
    end

endmodule
