// Dryspan search controller.
// For a preset code k the controller binary-searches, under each DDEM configuration j and dither
// level i, the array code d = 32 d_M + d_L just below the ADC transition T_k, and adds the codes of
// all pairs into SUM. A trial is applied on a rising edge, sampled by the ADC on the next one and
// judged ADC_LATENCY cycles later. Configuration j rotates both the thermometer and the fine array's
// 64 elements by 8j places, and in the static order place p serves fine bit floor(log2(p + 1)) while
// place 63 stays in SUMN. EN or READY low resets everything at once, and DONE is asserted only while
// K, RANGE and QUICK still equal the values captured at the start.

`timescale 1ns / 1ps

module ds_controller #(
    parameter int ADC_LATENCY = 1,
    // (2 + IDLE_CYCLES) periods after EN and READY are both up must cover the 50 us bias start-up
    parameter int IDLE_CYCLES = 4
) (
    input  logic        CLK,
    input  logic        EN,
    input  logic        READY,
    input  logic        RANGE,
    input  logic        QUICK,
    input  logic [9:0]  K,
    input  logic [9:0]  ADC_CODE,
    output logic [63:0] T,
    output logic [63:0] E,
    output logic [2:0]  D,
    output logic [17:0] SUM,
    output logic        DONE,
    output logic        CLIP
);

    localparam int IDLE_BITS = $clog2(IDLE_CYCLES + 1);
    localparam int WAIT_BITS = (ADC_LATENCY > 0) ? $clog2(ADC_LATENCY + 1) : 1;

    // Park at mid-scale: 32 units + dither 4 + fine 16/32 = 36.5 units, a zero differential output
    localparam logic [5:0] PARK_MSB = 6'd32;
    localparam logic [5:0] PARK_FINE = 6'd16;
    localparam logic [2:0] PARK_DITHER = 3'd4;

    typedef enum logic [1:0] {IDLE, MSB, FINE, FINISHED} state_t;

    // First unit and first fine element of configuration j
    function automatic logic [5:0] config_start(input logic [2:0] config_index);
        return 6'(8 * config_index);
    endfunction

    // Thermometer code of configuration j: unit u is on when (u - 8j) mod 64 < code
    function automatic logic [63:0] thermometer(input logic [6:0] code, input logic [2:0] config_index);
        logic [63:0] bits;
        logic [5:0] offset;
        for (int unit = 0; unit < 64; unit++) begin
            offset = 6'(unit) - config_start(config_index);
            bits[unit] = ({1'b0, offset} < code);
        end
        return bits;
    endfunction

    // Fine bit served by place p of the static order: bit 0 {0}, bit 1 {1, 2}, ... bit 5 {31..62}
    function automatic logic [2:0] fine_bit(input int place);
        if (place >= 31) return 3'd5;
        if (place >= 15) return 3'd4;
        if (place >= 7) return 3'd3;
        if (place >= 3) return 3'd2;
        if (place >= 1) return 3'd1;
        return 3'd0;
    endfunction

    // Fine element controls of configuration j; place 63 is the remainder and stays low
    function automatic logic [63:0] fine_elements(input logic [5:0] code, input logic [2:0] config_index);
        logic [63:0] order, bits;
        logic [5:0] place;
        for (int p = 0; p < 63; p++) order[p] = code[fine_bit(p)];
        order[63] = 1'b0;
        for (int element = 0; element < 64; element++) begin
            place = 6'(element) - config_start(config_index);
            bits[element] = order[place];
        end
        return bits;
    endfunction

    // Reset synchroniser
    // EN or READY low clears both stages at once; the release reaches the state machine two edges
    // later. With EN tied high, READY is the only reset after power-up.
    logic [1:0] enable_sync;
    logic enabled, reset_n;

    assign enabled = EN && READY;

    always_ff @(posedge CLK or negedge enabled) begin
        if (!enabled) enable_sync <= 2'b00;
        else enable_sync <= {enable_sync[0], 1'b1};
    end

    assign reset_n = enable_sync[1];

    // Captured inputs and restart
    // The comparison sees asynchronous pins, so it gates DONE directly but starts a restart only
    // after two flip-flops; K, RANGE and QUICK must be held until DONE.
    state_t state;
    logic [9:0] k_captured;
    logic range_captured, quick_captured;
    logic changed, measuring, restart;
    logic [1:0] changed_sync;

    assign measuring = (state != IDLE);
    assign changed = measuring && (K != k_captured || RANGE != range_captured || QUICK != quick_captured);

    always_ff @(posedge CLK or negedge reset_n) begin
        if (!reset_n) changed_sync <= 2'b00;
        else if (!measuring || restart) changed_sync <= 2'b00;
        else changed_sync <= {changed_sync[0], changed};
    end

    assign restart = changed_sync[1];

    // Search state
    logic [IDLE_BITS-1:0] idle_count;
    logic [WAIT_BITS-1:0] wait_count;
    logic [2:0] bit_index;
    logic [5:0] pair;
    logic [5:0] msb_code, fine_code;
    logic [5:0] trial_msb;
    logic [5:0] trial_fine;
    logic done_flag, clip_flag;

    logic keep, last_pair;
    logic [2:0] config_index;
    logic [5:0] kept_msb, kept_fine, next_pair;
    logic [2:0] next_config, next_dither;
    logic [11:0] pair_code;

    assign keep = (ADC_CODE < k_captured);
    assign kept_msb = keep ? trial_msb : msb_code;
    assign kept_fine = keep ? trial_fine : fine_code;
    assign pair_code = {1'b0, msb_code, 5'b0} + {6'b0, kept_fine};
    assign last_pair = quick_captured ? (pair == 6'd3) : (pair == 6'd63);
    assign next_pair = pair + 6'd1;

    // Quick mode runs configurations 0, 2, 4, 6 with zero dither; full mode all 8 x 8 pairs
    assign config_index = quick_captured ? {pair[1:0], 1'b0} : pair[5:3];
    assign next_config = quick_captured ? {next_pair[1:0], 1'b0} : next_pair[5:3];
    assign next_dither = quick_captured ? 3'd0 : next_pair[2:0];

    always_ff @(posedge CLK or negedge reset_n) begin
        if (!reset_n) begin
            state <= IDLE;
            idle_count <= '0;
            wait_count <= '0;
            bit_index <= '0;
            pair <= '0;
            msb_code <= '0;
            fine_code <= '0;
            trial_msb <= PARK_MSB;
            trial_fine <= PARK_FINE;
            k_captured <= '0;
            range_captured <= 1'b0;
            quick_captured <= 1'b0;
            SUM <= '0;
            done_flag <= 1'b0;
            clip_flag <= 1'b0;
            T <= thermometer({1'b0, PARK_MSB}, 3'd0);
            E <= fine_elements(PARK_FINE, 3'd0);
            D <= PARK_DITHER;
        end else if (restart || (state == IDLE && idle_count == IDLE_BITS'(IDLE_CYCLES - 1))) begin
            // Capture and first trial: MSB bit 5, fine code 16
            k_captured <= K;
            range_captured <= RANGE;
            quick_captured <= QUICK;
            SUM <= '0;
            done_flag <= 1'b0;
            clip_flag <= (K == 10'd0);
            pair <= '0;
            msb_code <= '0;
            fine_code <= '0;
            bit_index <= 3'd5;
            wait_count <= WAIT_BITS'(ADC_LATENCY);
            trial_msb <= 6'd32;
            trial_fine <= 6'd16;
            T <= thermometer(7'd32, 3'd0);
            E <= fine_elements(6'd16, 3'd0);
            D <= 3'd0;
            state <= MSB;
        end else if (state == IDLE) begin
            idle_count <= idle_count + 1'b1;
        end else if (state != FINISHED && wait_count != 0) begin
            wait_count <= wait_count - 1'b1;
        end else if (state == MSB) begin
            wait_count <= WAIT_BITS'(ADC_LATENCY);
            if (bit_index != 0) begin
                msb_code <= kept_msb;
                trial_msb <= kept_msb | (6'd1 << (bit_index - 3'd1));
                T <= thermometer({1'b0, kept_msb | (6'd1 << (bit_index - 3'd1))}, config_index);
                bit_index <= bit_index - 3'd1;
            end else begin
                // MSB code found: the fine search starts from zero at bit 5
                msb_code <= kept_msb;
                trial_msb <= kept_msb;
                T <= thermometer({1'b0, kept_msb}, config_index);
                trial_fine <= 6'd32;
                E <= fine_elements(6'd32, config_index);
                bit_index <= 3'd5;
                state <= FINE;
            end
        end else if (state == FINE) begin
            wait_count <= WAIT_BITS'(ADC_LATENCY);
            if (bit_index != 0) begin
                fine_code <= kept_fine;
                trial_fine <= kept_fine | (6'd1 << (bit_index - 3'd1));
                E <= fine_elements(kept_fine | (6'd1 << (bit_index - 3'd1)), config_index);
                bit_index <= bit_index - 3'd1;
            end else begin
                // Pair done: add d = 32 d_M + d_L, note a search that hit an end of its range
                SUM <= SUM + 18'(pair_code);
                if (msb_code == 6'd0 || msb_code == 6'd63 || kept_fine == 6'd0 || kept_fine == 6'd63)
                    clip_flag <= 1'b1;
                msb_code <= '0;
                fine_code <= '0;
                if (last_pair) begin
                    done_flag <= 1'b1;
                    trial_msb <= PARK_MSB;
                    trial_fine <= PARK_FINE;
                    T <= thermometer({1'b0, PARK_MSB}, 3'd0);
                    E <= fine_elements(PARK_FINE, 3'd0);
                    D <= PARK_DITHER;
                    state <= FINISHED;
                end else begin
                    pair <= next_pair;
                    bit_index <= 3'd5;
                    trial_msb <= 6'd32;
                    trial_fine <= 6'd16;
                    T <= thermometer(7'd32, next_config);
                    E <= fine_elements(6'd16, next_config);
                    D <= next_dither;
                    state <= MSB;
                end
            end
        end
    end

    assign DONE = done_flag && !changed;
    assign CLIP = clip_flag;

endmodule
