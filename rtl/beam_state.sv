// The beam-state register holds 32 entries of two 5-bit DAC codes, one per
// {band, state}, and applies one of them on a strobe. Frames are shifted in on
// sclk while load is high, and the falling edge of load writes a frame of exactly
// 15 bits {address, code_a, code_b}. The rising edge of strobe clocks the output
// register with the entry at {sel_band, sel_state}.

module beam_state (
    input  logic       sclk,
    input  logic       rst_n,
    input  logic       sdi,
    input  logic       load,
    input  logic       strobe,
    input  logic [3:0] sel_state,
    input  logic       sel_band,
    output logic [4:0] code_a,
    output logic [4:0] code_b,
    output logic       band
);

    localparam int FrameBits = 15;

    logic [FrameBits-1:0] frame;
    logic [4:0]           bit_count;
    logic                 frame_opened;
    logic                 frame_closed;
    logic [31:0][9:0]     entries;

    // Serial input
    // sclk stops between frames, so this domain never sees load fall. The write
    // domain toggles frame_closed at every frame end, and the first sclk edge that
    // finds frame_opened behind it starts a new count. bit_count stops at 16 to
    // flag a long frame.
    always_ff @(posedge sclk or negedge rst_n)
        if (!rst_n) begin
            frame        <= '0;
            bit_count    <= '0;
            frame_opened <= 1'b0;
        end else if (load) begin
            frame <= {frame[FrameBits-2:0], sdi};
            if (frame_opened != frame_closed) begin
                frame_opened <= frame_closed;
                bit_count    <= 5'd1;
            end else if (bit_count <= 5'(FrameBits)) begin
                bit_count <= bit_count + 5'd1;
            end
        end

    // Table write
    // The falling edge of load is the write clock. Its data comes from the sclk
    // domain, which has been still since the last sclk edge of the frame. A load
    // pulse without any sclk edge leaves frame_opened behind and changes nothing.
    always_ff @(negedge load or negedge rst_n)
        if (!rst_n) begin
            entries      <= '0;
            frame_closed <= 1'b0;
        end else if (frame_opened == frame_closed) begin
            frame_closed <= !frame_closed;
            if (bit_count == 5'(FrameBits))
                entries[frame[14:10]] <= frame[9:0];
        end

    // Output register
    // The table is read without synchronisation, so a strobe must follow the
    // last write by at least one sclk period.
    always_ff @(posedge strobe or negedge rst_n)
        if (!rst_n)
            {band, code_a, code_b} <= '0;
        else
            {band, code_a, code_b} <= {sel_band, entries[{sel_band, sel_state}]};

endmodule
