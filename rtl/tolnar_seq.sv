// ------------------------------------------------------------------
// tolnar_seq.sv  test-mode sequencer of the TOLNAR mux
// ------------------------------------------------------------------
`timescale 1ns/1ps

module tolnar_seq (
    input  logic       tck,
    input  logic       rst_n,
    input  logic       tmode,
    input  logic       nr_en_pin,
    output logic [7:0] sel,
    output logic       discharge,
    output logic       nr_en
);

    localparam logic [3:0] DWELL = 4'd8;

    logic       active;
    logic [2:0] step;
    logic [3:0] period;
    logic [2:0] next_step;
    logic [7:0] select;
    logic       open;
    logic       open_late;
    logic       nr_off;

    // Test mode low clears the state as reset does, because TCK may be
    // stopped in mission mode and the next entry must begin at step 0.
    assign active    = rst_n & tmode;
    assign next_step = step + 3'd1;

    // ------------------------------------------------------------------
    // Step table
    // ------------------------------------------------------------------
    function automatic logic [7:0] route(input logic [2:0] index);
        case (index)
            3'd0:    route = 8'b0000_0001;   // DET
            3'd1:    route = 8'b0000_0010;   // DETREF
            3'd2:    route = 8'b0000_0100;   // ISG
            3'd3:    route = 8'b0000_1000;   // ISN
            3'd4:    route = 8'b0000_1000;   // ISN, NR disabled
            3'd5:    route = 8'b0001_0000;   // ISD
            3'd6:    route = 8'b0010_0000;   // VSUP
            default: route = 8'b0100_0000;   // VBB
        endcase
    endfunction

    // ------------------------------------------------------------------
    // Step and period counters
    // ------------------------------------------------------------------
    // Period 0 is the open period and periods 1 to 8 are the dwell. Reset
    // parks the counters on the last dwell period of step 7, so the first
    // rising edge opens step 0.
    always_ff @(posedge tck or negedge active) begin
        if (!active) begin
            step   <= 3'd7;
            period <= DWELL;
            select <= 8'd0;
            open   <= 1'b0;
            nr_off <= 1'b0;
        end else if (period == DWELL) begin
            step   <= next_step;
            period <= 4'd0;
            select <= 8'd0;
            open   <= 1'b1;
            nr_off <= (next_step == 3'd4);
        end else begin
            period <= period + 4'd1;
            open   <= 1'b0;
            if (period == 4'd0)
                select <= route(step);
        end
    end

    // The discharge is set by the rising edge that starts the open period
    // and cleared by the falling edge in its middle, so TEST floats for
    // half a period before the next select closes.
    always_ff @(negedge tck or negedge active) begin
        if (!active)
            open_late <= 1'b0;
        else
            open_late <= open;
    end

    // ------------------------------------------------------------------
    // Outputs
    // ------------------------------------------------------------------
    assign sel       = select & {8{active}};
    assign discharge = open & ~open_late & active;
    assign nr_en     = active ? ~nr_off : nr_en_pin;

endmodule
