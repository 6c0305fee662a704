// Read and wake-up sequencer of the fogquad ROM macro.
module fogquad_seq (
    input  logic       clk,
    input  logic       pd,    // power-down, asserted asynchronously
    input  logic       done,  // all three comparators resolved
    input  logic [7:0] a,
    output logic [3:0] ra,
    output logic [3:0] ca,
    output logic       wlen,
    output logic       pre,
    output logic       sae,
    output logic       kick,
    output logic       rdy
);

    logic [1:0] count;  // precharge cycles after the release
    logic       phase;  // toggles at the clock edge that starts a read
    logic       fin;    // toggles at done
    logic       ended;

    // ADDRESS REGISTERS
    always_ff @(posedge clk or posedge pd) begin
        if (pd) begin
            ra <= '0;
            ca <= '0;
        end else begin
            ra <= a[7:4];
            ca <= a[3:0];
        end
    end

    // WAKE COUNT
    // The release is sampled at the first edge, then three cycles precharge
    // every bitline and rdy rises with the read that starts on the next edge.
    always_ff @(posedge clk or posedge pd) begin
        if (pd) begin
            count <= '0;
            rdy   <= 1'b0;
        end else if (!rdy) begin
            if (count == 2'd3)
                rdy <= 1'b1;
            else
                count <= count + 2'd1;
        end
    end

    assign kick = !pd && count < 2'd2 && !rdy;

    // READ WINDOW
    // done is asynchronous, so the window is the difference of two toggles,
    // one in each domain. The clock edge reopens it whether done came or not.
    always_ff @(posedge clk or posedge pd) begin
        if (pd)
            phase <= 1'b0;
        else
            phase <= fin;
    end

    always_ff @(posedge done or posedge pd) begin
        if (pd)
            fin <= 1'b0;
        else
            fin <= !phase;
    end

    assign ended = phase ^ fin;
    assign wlen  = rdy && !ended;
    assign pre   = !wlen;

    // Sense enable follows the falling clock edge through a gate, not a register
    assign sae = rdy && !clk;

endmodule
