// Successive-approximation search over the 5-bit trim code of the swing loop.
// After the reset is released and synchronised, each bit takes six clock cycles,
// MSB first: the trial code goes out in the first, the analog loop settles, and
// cmp_clk strobes the comparator in the sixth. The edge that ends the sixth cycle
// clears the bit under test if cmp is 1, and done rises after the last bit.

module almond_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    output logic       cmp_clk,
    output logic [4:0] trim,
    output logic       done
);

    localparam logic [2:0] LastPhase   = 3'd5;
    localparam logic [2:0] StrobePhase = 3'd4;

    logic       reset_meta;
    logic       reset_sync;
    logic [2:0] phase;
    logic [4:0] bit_mask;
    logic [4:0] code;

    logic [4:0] decided_code;
    logic [2:0] phase_next;
    logic [4:0] bit_mask_next;
    logic [4:0] code_next;
    logic       cmp_clk_next;
    logic       done_next;

    // Reset synchroniser
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reset_meta <= 1'b0;
            reset_sync <= 1'b0;
        end else begin
            reset_meta <= 1'b1;
            reset_sync <= reset_meta;
        end
    end

    // Search step
    always_comb begin
        decided_code  = cmp ? (code & ~bit_mask) : code;
        phase_next    = phase;
        bit_mask_next = bit_mask;
        code_next     = code;
        cmp_clk_next  = 1'b0;
        done_next     = done;

        if (!done) begin
            if (phase == LastPhase) begin
                phase_next    = 3'd0;
                bit_mask_next = bit_mask >> 1;
                code_next     = decided_code | (bit_mask >> 1);
                done_next     = (bit_mask == 5'b00001);
            end else begin
                phase_next   = phase + 3'd1;
                cmp_clk_next = (phase == StrobePhase);
            end
        end
    end

    // The search state takes the synchronised reset, so that it starts on a clean edge.
    always_ff @(posedge clk or negedge reset_sync) begin
        if (!reset_sync) begin
            phase    <= 3'd0;
            bit_mask <= 5'b10000;
            code     <= 5'b10000;
            cmp_clk  <= 1'b0;
            done     <= 1'b0;
        end else begin
            phase    <= phase_next;
            bit_mask <= bit_mask_next;
            code     <= code_next;
            cmp_clk  <= cmp_clk_next;
            done     <= done_next;
        end
    end

    assign trim = code;

endmodule
