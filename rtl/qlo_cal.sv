// Frequency calibration of the LO ring, with a SAR at start-up and one-LSB tracking in idle gaps.
module qlo_cal #(
    parameter int TARGET_COUNT = 478
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       idle,
    input  logic       div_clk,
    output logic [6:0] code,
    output logic       inj_en,
    output logic       done,
    output logic       busy,
    output logic [9:0] count
);

    localparam int SETTLE_CYCLES = 6;
    localparam int SYNC_STAGES = 2;
    localparam int WINDOW_CYCLES = 128;
    localparam int DEAD_BAND = 1;
    localparam int HOLD_BAND = 3;

    localparam logic [1:0] HOLD = 2'd0;
    localparam logic [1:0] SETTLE = 2'd1;
    localparam logic [1:0] WINDOW = 2'd2;

    // RESET SYNCHRONISERS
    // Both domains clear at once on rst_n and leave reset on their own clock.
    logic [1:0] clk_reset_sync;
    logic [1:0] div_reset_sync;
    logic       clk_rst_n;
    logic       div_rst_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) clk_reset_sync <= 2'b00;
        else        clk_reset_sync <= {clk_reset_sync[0], 1'b1};

    always_ff @(posedge div_clk or negedge rst_n)
        if (!rst_n) div_reset_sync <= 2'b00;
        else        div_reset_sync <= {div_reset_sync[0], 1'b1};

    assign clk_rst_n = clk_reset_sync[1];
    assign div_rst_n = div_reset_sync[1];

    // PRESCALED COUNTER
    logic [9:0] div_binary;
    logic [9:0] div_gray;
    logic [9:0] div_binary_next;

    assign div_binary_next = div_binary + 10'd1;

    always_ff @(posedge div_clk or negedge div_rst_n)
        if (!div_rst_n) begin
            div_binary <= '0;
            div_gray   <= '0;
        end else begin
            div_binary <= div_binary_next;
            div_gray   <= div_binary_next ^ (div_binary_next >> 1);
        end

    // CLOCK DOMAIN CROSSING
    // The Gray count changes one bit per div_clk edge, so two flip-flops give a value that is either
    // the old or the new count. No other signal crosses from div_clk.
    logic [9:0] gray_meta;
    logic [9:0] gray_sync;
    logic [1:0] start_sync;
    logic [1:0] idle_sync;
    logic       start_seen;
    logic       idle_seen;

    always_ff @(posedge clk or negedge clk_rst_n)
        if (!clk_rst_n) begin
            gray_meta  <= '0;
            gray_sync  <= '0;
            start_sync <= '0;
            idle_sync  <= '0;
            start_seen <= 1'b0;
            idle_seen  <= 1'b0;
        end else begin
            gray_meta  <= div_gray;
            gray_sync  <= gray_meta;
            start_sync <= {start_sync[0], start};
            idle_sync  <= {idle_sync[0], idle};
            start_seen <= start_sync[1];
            idle_seen  <= idle_sync[1];
        end

    logic start_rise;
    logic idle_rise;
    logic idle_high;

    assign start_rise = start_sync[1] && !start_seen;
    assign idle_rise  = idle_sync[1] && !idle_seen;
    assign idle_high  = idle_sync[1];

    // GRAY DECODE AND COUNT
    function automatic logic [9:0] gray_to_binary(input logic [9:0] gray);
        logic [9:0] binary;
        binary[9] = gray[9];
        for (int i = 8; i >= 0; i--)
            binary[i] = binary[i + 1] ^ gray[i];
        return binary;
    endfunction

    logic [9:0] window_start;
    logic [9:0] window_count;

    assign window_count = gray_to_binary(gray_sync) - window_start;

    // DECISIONS
    logic signed [11:0] count_error;
    logic               keep_trial;
    logic               too_fast;
    logic               too_slow;
    logic               outside_hold;
    logic [1:0]         last_move;     // bit 1 up, bit 0 down
    logic               move_up;
    logic               move_down;

    assign count_error  = $signed({2'b00, window_count}) - 12'(TARGET_COUNT);
    assign keep_trial   = count_error <= 0;
    assign too_fast     = count_error > DEAD_BAND;
    assign too_slow     = count_error < -DEAD_BAND;
    assign outside_hold = count_error > HOLD_BAND || count_error < -HOLD_BAND;

    // A move back against the previous one needs the wider band, which stops a two-code toggle.
    assign move_up   = too_slow && (!last_move[0] || outside_hold) && code != 7'd127;
    assign move_down = too_fast && (!last_move[1] || outside_hold) && code != 7'd0;

    // SEQUENCER
    logic [1:0] state;
    logic       searching;
    logic [2:0] bit_index;
    logic [6:0] timer;

    // Six cycles of settling, plus the synchroniser's two, pass before the sampled count is taken.
    localparam logic [6:0] SETTLE_LAST = 7'(SETTLE_CYCLES + SYNC_STAGES - 1);
    localparam logic [6:0] WINDOW_LAST = 7'(WINDOW_CYCLES - 1);

    logic open_window;
    logic close_window;

    assign open_window  = state == SETTLE && timer == SETTLE_LAST;
    assign close_window = state == WINDOW && timer == WINDOW_LAST;

    always_ff @(posedge clk or negedge clk_rst_n)
        if (!clk_rst_n) begin
            state        <= HOLD;
            searching    <= 1'b0;
            bit_index    <= '0;
            timer        <= '0;
            window_start <= '0;
            code         <= 7'd64;
            inj_en       <= 1'b1;
            done         <= 1'b0;
            busy         <= 1'b0;
            count        <= '0;
            last_move    <= '0;
        end else if (start_rise) begin
            state     <= SETTLE;
            searching <= 1'b1;
            bit_index <= 3'd6;
            timer     <= '0;
            code      <= 7'b100_0000;
            inj_en    <= 1'b0;
            done      <= 1'b0;
            busy      <= 1'b1;
            last_move <= '0;
        end else begin
            case (state)
                HOLD:
                    if (done && idle_rise) begin
                        state     <= SETTLE;
                        searching <= 1'b0;
                        timer     <= '0;
                        inj_en    <= 1'b0;
                        busy      <= 1'b1;
                    end

                SETTLE, WINDOW:
                    // A gap that ends early restores injection at once and leaves the code alone.
                    if (!searching && !idle_high) begin
                        state  <= HOLD;
                        inj_en <= 1'b1;
                        busy   <= 1'b0;
                    end else if (open_window) begin
                        state        <= WINDOW;
                        timer        <= '0;
                        window_start <= gray_to_binary(gray_sync);
                    end else if (close_window) begin
                        count <= window_count;
                        timer <= '0;
                        if (searching) begin
                            if (bit_index == 3'd0) begin
                                state  <= HOLD;
                                code   <= keep_trial ? code : code & 7'b111_1110;
                                inj_en <= 1'b1;
                                done   <= 1'b1;
                                busy   <= 1'b0;
                            end else begin
                                state     <= SETTLE;
                                bit_index <= bit_index - 3'd1;
                                code      <= (keep_trial ? code : code & ~(7'd1 << bit_index))
                                             | (7'd1 << (bit_index - 3'd1));
                            end
                        end else begin
                            state  <= HOLD;
                            inj_en <= 1'b1;
                            busy   <= 1'b0;
                            if (move_up) begin
                                code      <= code + 7'd1;
                                last_move <= 2'b10;
                            end else if (move_down) begin
                                code      <= code - 7'd1;
                                last_move <= 2'b01;
                            end
                        end
                    end else begin
                        timer <= timer + 7'd1;
                    end

                default:
                    state <= HOLD;
            endcase
        end

endmodule
