// Power-up trim of the Helka reference oscillator, and a monitor of the sensor after it. After reset
// we let three SQ periods pass, then count the 64 MHz clock over four periods of the synchronised SQ
// for each code of a successive-approximation search on trim[5:0], aiming at 545 counts (470 kHz),
// and count the nearer of the last code and its neighbour once more before the sensor is selected and
// done rises. After done the code and the calibration error hold, and the clock stays on for the
// synchroniser, the watchdog and a one-period counter, so that err also follows the sensor.

module helka_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       osc,
    input  logic       ext,
    input  logic [5:0] trim_ext,
    input  logic       sel_ext,
    output logic [5:0] trim,
    output logic       sel,
    output logic       done,
    output logic       err
);

    localparam int unsigned TARGET = 545;
    // Four periods at 470 kHz +- 1.5 % are 536.6 to 552.97 clocks, so the good verify counts are
    // 537 to 552. The window is not centred on 545, because 545 itself is 469.7 kHz.
    localparam int unsigned LOWEST_GOOD = 537;
    localparam int unsigned HIGHEST_GOOD = 552;
    // The first period after reset may hold the long first high phase, and the first rising edge may be
    // the synchroniser leaving its reset value, so three periods pass before the first count.
    localparam int unsigned START_PERIODS = 3;
    localparam int unsigned MEASURED_PERIODS = 4;
    // The count saturates at 2047, so a slow or open reference reads as too slow and never wraps.
    localparam int unsigned COUNT_BITS = 11;
    // 4096 clocks without an SQ edge (64 us) end the search with err. The same time flags the sensor:
    // its longest half period is about 8 us (50 pF at the slow corners), and the first one after the
    // handover, from a discharged sensor, is longer but still well inside 64 us.
    localparam int unsigned WATCHDOG_BITS = 12;
    // A sensor period under 54 clocks (0.84 us) is flagged. A calibrated 5 pF sensor can run at
    // 0.97 us with the reference capacitor 10 % high, and an open sensor on a fast generator runs well
    // under 0.75 us, so the limit is 13 % under the one and 12 % over the other.
    localparam int unsigned SHORTEST_PERIOD = 54;
    // The period in flight at the handover and the two after it are not judged, because CX moves
    // from the reference to the discharged sensor then.
    localparam int unsigned HANDOVER_PERIODS = 2;

    localparam logic [5:0] START_CODE = 6'b100000;
    localparam logic [COUNT_BITS-1:0] COUNT_FULL = '1;
    localparam logic [WATCHDOG_BITS-1:0] WATCHDOG_FULL = '1;
    localparam logic [COUNT_BITS-1:0] TARGET_COUNT = COUNT_BITS'(TARGET);
    localparam logic [COUNT_BITS-1:0] LOWEST_GOOD_COUNT = COUNT_BITS'(LOWEST_GOOD);
    localparam logic [COUNT_BITS-1:0] HIGHEST_GOOD_COUNT = COUNT_BITS'(HIGHEST_GOOD);
    localparam logic [COUNT_BITS-1:0] SHORTEST_COUNT = COUNT_BITS'(SHORTEST_PERIOD);
    localparam logic [2:0] HANDOVER_SKIP = 3'(START_PERIODS - HANDOVER_PERIODS);

    typedef enum logic [1:0] {
        SKIP,
        SETTLE,
        COUNT
    } state_t;

    typedef enum logic [1:0] {
        SEARCH,
        NEIGHBOUR,
        VERIFY,
        SENSOR
    } phase_t;

    // reset: asserted at once, released on the clock
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // pin mode: ext holds the search at its start, and a falling ext starts it again
    logic [1:0] ext_sync;
    logic       hold;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) ext_sync <= 2'b11;
        else          ext_sync <= {ext_sync[0], ext};
    end

    assign hold = ext_sync[1];

    // oscillator synchroniser and edge detection
    logic [2:0] osc_sync;
    logic       osc_rise;
    logic       osc_edge;

    assign osc_rise = osc_sync[1] & ~osc_sync[2];
    assign osc_edge = osc_sync[1] ^ osc_sync[2];

    // search and monitor state
    state_t                   state;
    phase_t                   phase;
    logic [2:0]               bit_index;
    logic [2:0]               periods;
    logic [COUNT_BITS-1:0]    count;
    logic [WATCHDOG_BITS-1:0] watchdog;
    logic [5:0]               code;
    logic [5:0]               last_code;
    logic [COUNT_BITS-1:0]    last_count;
    logic                     done_reg;
    logic                     sel_reg;
    logic                     calibration_error;
    // Live: every judged period sets or clears it, so err follows the sensor. A calibration error
    // holds until reset or pin mode.
    logic                     sensor_error;

    function automatic logic [COUNT_BITS-1:0] distance(input logic [COUNT_BITS-1:0] value);
        return (value > TARGET_COUNT) ? value - TARGET_COUNT : TARGET_COUNT - value;
    endfunction

    // code after the decision on the bit under test, with the next bit set
    logic [5:0] search_code;

    always_comb begin
        search_code = code;
        if (count > TARGET_COUNT) search_code[bit_index] = 1'b0;
        if (bit_index != 3'd0) search_code[bit_index - 1'b1] = 1'b1;
    end

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            osc_sync          <= '0;
            state             <= SKIP;
            phase             <= SEARCH;
            bit_index         <= 3'd5;
            periods           <= '0;
            count             <= '0;
            watchdog          <= '0;
            code              <= START_CODE;
            last_code         <= START_CODE;
            last_count        <= '0;
            done_reg          <= 1'b0;
            sel_reg           <= 1'b0;
            calibration_error <= 1'b0;
            sensor_error      <= 1'b0;
        end else if (hold) begin
            osc_sync          <= '0;
            state             <= SKIP;
            phase             <= SEARCH;
            bit_index         <= 3'd5;
            periods           <= '0;
            count             <= '0;
            watchdog          <= '0;
            code              <= START_CODE;
            last_code         <= START_CODE;
            last_count        <= '0;
            done_reg          <= 1'b0;
            sel_reg           <= 1'b0;
            calibration_error <= 1'b0;
            sensor_error      <= 1'b0;
        end else begin
            osc_sync <= {osc_sync[1:0], osc};

            // Dead oscillator. In the search this ends the calibration with err. On the sensor it
            // raises the sensor flag and starts the monitor again as at the handover, so the first
            // periods after the generator comes back are not judged.
            if (osc_edge) begin
                watchdog <= '0;
            end else if (watchdog != WATCHDOG_FULL) begin
                watchdog <= watchdog + 1'b1;
            end else begin
                if (phase == SENSOR) sensor_error <= 1'b1;
                else                 calibration_error <= 1'b1;
                state    <= SKIP;
                periods  <= HANDOVER_SKIP;
                phase    <= SENSOR;
                done_reg <= 1'b1;
                sel_reg  <= 1'b1;
            end

            // clock count, saturating
            if (count != COUNT_FULL) count <= count + 1'b1;

            if (osc_rise) begin
                case (state)
                    SKIP: begin
                        if (periods == 3'(START_PERIODS)) begin
                            state   <= COUNT;
                            periods <= '0;
                            count   <= COUNT_BITS'(1);
                        end else begin
                            periods <= periods + 1'b1;
                        end
                    end

                    SETTLE: begin
                        state   <= COUNT;
                        periods <= '0;
                        count   <= COUNT_BITS'(1);
                    end

                    default: begin
                        if (phase == SENSOR) begin
                            // sensor monitor, one period at a time
                            count        <= COUNT_BITS'(1);
                            sensor_error <= count < SHORTEST_COUNT;
                        end else if (periods != 3'(MEASURED_PERIODS - 1)) begin
                            periods <= periods + 1'b1;
                        end else begin
                            state <= SETTLE;

                            case (phase)
                                SEARCH: begin
                                    if (bit_index != 3'd0) begin
                                        bit_index <= bit_index - 1'b1;
                                        code      <= search_code;
                                    end else begin
                                        // last search step: measure the neighbour on the other side of 545
                                        last_code  <= code;
                                        last_count <= count;
                                        if (count > TARGET_COUNT) begin
                                            code  <= search_code;
                                            phase <= NEIGHBOUR;
                                        end else if (code != 6'b111111) begin
                                            code  <= code + 1'b1;
                                            phase <= NEIGHBOUR;
                                        end else begin
                                            phase <= VERIFY;
                                        end
                                    end
                                end

                                NEIGHBOUR: begin
                                    // a tie keeps the last search code
                                    if (distance(last_count) <= distance(count)) code <= last_code;
                                    phase <= VERIFY;
                                end

                                default: begin
                                    // handover to the sensor
                                    state             <= SKIP;
                                    periods           <= HANDOVER_SKIP;
                                    phase             <= SENSOR;
                                    done_reg          <= 1'b1;
                                    sel_reg           <= 1'b1;
                                    calibration_error <= count < LOWEST_GOOD_COUNT || count > HIGHEST_GOOD_COUNT;
                                end
                            endcase
                        end
                    end
                endcase
            end
        end
    end

    // pin mode overrides the outputs at once
    assign trim = ext ? trim_ext : code;
    assign sel  = ext ? sel_ext : sel_reg;
    assign done = ext | done_reg;
    assign err  = ~ext & (calibration_error | sensor_error);

endmodule
