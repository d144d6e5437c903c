// ------------------------------------------------------------------
// tolnar_seq_reset_tb.sv  unknown outputs after reset
// ------------------------------------------------------------------
`timescale 1ns/1ps

module tolnar_seq_reset_tb;

    localparam real QUARTER = 125.0;
    localparam int  LEVELS  = 3;                          // X, 0, 1
    localparam int  HELD    = LEVELS * LEVELS * LEVELS;   // tck, tmode, nr_en_pin in reset
    localparam int  CASES   = HELD * 4;                   // tmode, nr_en_pin after reset
    localparam int  PERIODS = 160;                        // two sequences and more

    logic             rst_n = 1'bx;
    logic [CASES-1:0] tck;
    logic [CASES-1:0] tmode;
    logic [CASES-1:0] nr_en_pin;
    logic [7:0]       sel       [CASES];
    logic             discharge [CASES];
    logic             nr_en     [CASES];

    int unknowns = 0;
    int samples  = 0;

    // Every instance starts from unknown flip-flops and sees its own
    // inputs, so all the cases share one run.
    for (genvar index = 0; index < CASES; index++) begin : dut
        tolnar_seq seq (
            .tck       (tck[index]),
            .rst_n     (rst_n),
            .tmode     (tmode[index]),
            .nr_en_pin (nr_en_pin[index]),
            .sel       (sel[index]),
            .discharge (discharge[index]),
            .nr_en     (nr_en[index])
        );
    end

    function automatic logic level(input int code);
        case (code)
            0:       return 1'bx;
            1:       return 1'b0;
            default: return 1'b1;
        endcase
    endfunction

    // Counts X and Z bits one at a time. Icarus gives wrong results for
    // $isunknown of a concatenation or of a bit of an array element.
    function automatic int unknown_bits(input logic [7:0] value);
        int count = 0;
        for (int bit_index = 0; bit_index < 8; bit_index++)
            if (value[bit_index] !== 1'b0 && value[bit_index] !== 1'b1)
                count++;
        return count;
    endfunction

    // Counts every unknown output bit. In reset nr_en may follow an
    // unknown pin, and nothing else may be unknown.
    task automatic sample(input bit in_reset);
        for (int index = 0; index < CASES; index++) begin
            unknowns += unknown_bits(sel[index]);
            unknowns += unknown_bits({7'd0, discharge[index]});
            if (!(in_reset && unknown_bits({7'd0, nr_en_pin[index]}) != 0))
                unknowns += unknown_bits({7'd0, nr_en[index]});
        end
        samples++;
    endtask

    initial begin
        tck       = 'x;
        tmode     = 'x;
        nr_en_pin = 'x;
        #(2 * QUARTER);

        // reset with every input unknown or held at a level
        rst_n = 1'b0;
        for (int index = 0; index < CASES; index++) begin
            tck[index]       = level(index % LEVELS);
            tmode[index]     = level((index / LEVELS) % LEVELS);
            nr_en_pin[index] = level((index / (LEVELS * LEVELS)) % LEVELS);
        end
        #QUARTER sample(1'b1);
        #QUARTER sample(1'b1);

        // inputs to levels, then release
        for (int index = 0; index < CASES; index++) begin
            tck[index]       = 1'b0;
            tmode[index]     = (index / HELD) % 2;
            nr_en_pin[index] = (index / HELD) / 2;
        end
        #QUARTER sample(1'b1);
        #QUARTER rst_n = 1'b1;
        #QUARTER sample(1'b0);

        repeat (PERIODS) begin
            #QUARTER tck = '1;
            #QUARTER sample(1'b0);
            #QUARTER tck = '0;
            #QUARTER sample(1'b0);
        end

        $display("reset test: %0d cases, %0d samples", CASES, samples);
        $display("unknowns = %0d", unknowns);
        $finish;
    end

endmodule
