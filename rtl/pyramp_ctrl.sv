// -----------------------------------------------------------------------------
// pyramp_ctrl.sv  frame sequencer, counter and trim calibration
// -----------------------------------------------------------------------------
module pyramp_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cal,
    input  logic       hv,
    input  logic       fine,
    input  logic       comp,
    output logic       sel_in,
    output logic       sel_lo,
    output logic       sel_hi,
    output logic       sel_hv,
    output logic       rst_x,
    output logic       rst_ramp,
    output logic       ped,
    output logic       kick,
    output logic [6:0] trim,
    output logic [2:0] ftrim,
    output logic [9:0] code,
    output logic       code_hv,
    output logic       valid,
    output logic       cal_done,
    output logic       cal_fail,
    output logic       over,
    output logic       under
);

    // -------------------------------------------------------------------------
    // Constants
    // -------------------------------------------------------------------------
    // Frame periods
    // A V015 frame trips within about 60 counts at every trim and corner, so
    // it ends at LOW_LAST instead of FRAME_LAST. The ramp still has more than
    // 1.4 us of reset before the next release.
    localparam logic [10:0] FRAME_LAST    = 11'd1199;
    localparam logic [10:0] LOW_LAST      = 11'd299;
    localparam logic [10:0] X_RELEASE     = 11'd80;
    localparam logic [10:0] GATE_CLOSE    = 11'd81;
    localparam logic [10:0] PEDESTAL      = 11'd82;
    localparam logic [10:0] RAMP_START    = 11'd84;
    localparam logic [10:0] ARM_COUNT     = 11'd8;

    // A VIN33 frame samples 220 periods longer through the rail divider, and
    // every later event of the frame moves with its sampling.
    localparam logic [10:0] RAIL_LEAD     = 11'd220;

    // Counts in half periods
    // EMPTY_STORE is 1116 periods as a stored half count (2 x 1116 - 1).
    localparam logic [11:0] NO_TRIP       = 12'd2232;
    localparam logic [11:0] EMPTY_STORE   = 12'd2231;
    localparam logic [12:0] SPAN          = 13'd2046;
    localparam logic [12:0] AGREE         = 13'd2;
    localparam logic [12:0] TOLERANCE     = 13'd8;

    // Calibration
    localparam logic [11:0] HOLD_LAST     = 12'd4095;
    localparam logic [11:0] KICK_PERIODS  = 12'd200;
    localparam logic [2:0]  SETTLE_LAST   = 3'd7;
    localparam logic [6:0]  TRIM_START    = 7'd64;
    localparam logic [1:0]  RESTART_LIMIT = 2'd3;

    // Fine search
    // Each fine bit is decided on the excess of VREF over V015 plus SPAN,
    // summed over FINE_PAIRS pairs. A bit is kept when the sum is above minus
    // FINE_BIAS eighths of a half count a pair, about half a fine step, so
    // that the search rounds to the nearest fine code instead of truncating.
    // FINE_FLOOR is that bound rounded down to a whole half count.
    localparam int          FINE_PAIRS    = 2;
    localparam int          FINE_BIAS     = 6;
    localparam int          PAIR_BITS     = FINE_PAIRS > 1 ? $clog2(FINE_PAIRS) : 1;
    localparam int          SUM_BITS      = 14 + $clog2(FINE_PAIRS);
    localparam logic [PAIR_BITS-1:0] PAIR_LAST  = PAIR_BITS'(FINE_PAIRS - 1);
    localparam logic [SUM_BITS-1:0]  FINE_FLOOR = SUM_BITS'(-((FINE_BIAS * FINE_PAIRS + 7) / 8));
    localparam logic [SUM_BITS-1:0]  FINE_BAND  = SUM_BITS'(int'(TOLERANCE) * FINE_PAIRS);

    typedef enum logic [2:0] {
        HOLD,
        SETTLE,
        SEARCH,
        BRACKET,
        FINE,
        STORE,
        CONVERT
    } phase_t;

    typedef enum logic [2:0] {
        NO_FRAME,
        LOW_FRAME,
        HIGH_FRAME,
        INPUT_FRAME,
        RAIL_FRAME
    } kind_t;

    // Figures of one frame's count, judged against the targets below
    typedef struct packed {
        logic        notrip;
        logic        zero;
        logic        missing;
        logic [12:0] spanned;
        logic        above;
        logic        agree;
        logic        in_band;
        logic        closer;
        logic [SUM_BITS-1:0] accumulated;
        logic [11:0] store_half;
        logic [9:0]  difference;
        logic        over;
        logic        under;
    } result_t;

    // stored_half holds the stored-count frame's half count less one, so that
    // a code, (half - stored_half) >> 1, is the difference of the two half
    // counts rounded half up for either parity of the stored frame. The code
    // is limited to 0 .. 1023 at the frame's end.
    //
    // Every figure takes one addition or comparison of the count, so that
    // no carry chain follows another. The terms that change only at a
    // frame's end are registered a period ahead: band_low, the target less
    // TOLERANCE, the window of counts closer to the target than best
    // (near_low to near_high), and pending, the fine search's sum over the
    // pairs before this one less the target.
    function automatic result_t judge(input logic [11:0] half, input logic zero, input logic notrip,
                                      input logic [13:0] band_low, input logic [14:0] near_low,
                                      input logic [13:0] near_high, input logic [11:0] stored_half,
                                      input logic [SUM_BITS-1:0] pending);
        result_t     result;
        logic [13:0] window;
        logic [13:0] excess;
        logic [12:0] difference;

        // window is the count less the target, plus TOLERANCE
        window              = {2'b00, half} - band_low;
        result.notrip       = notrip;
        result.zero         = zero;
        result.missing      = notrip || zero;
        result.spanned      = {1'b0, half} + SPAN;
        result.above        = !window[13] && window > {1'b0, TOLERANCE};
        result.agree        = !window[13] && window >= {1'b0, TOLERANCE - AGREE} &&
                              window <= {1'b0, TOLERANCE + AGREE};
        result.in_band      = !window[13] && window <= {TOLERANCE, 1'b0};
        result.closer       = (near_low[14] || {3'b000, half} > near_low) && {2'b00, half} < near_high;
        result.accumulated  = pending + {{(SUM_BITS - 12){1'b0}}, half};
        result.store_half   = half - 12'd1;
        excess              = {2'b00, half} - {2'b00, stored_half};
        difference          = excess[13:1];
        result.under        = difference[12] || zero;
        result.over         = (!difference[12] && (difference[11] || difference[10])) || notrip;
        result.difference   = difference[9:0];
        return result;
    endfunction

    // -------------------------------------------------------------------------
    // Input synchronisers
    // -------------------------------------------------------------------------
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // The comparator is sampled on both edges so that a count resolves half a period.
    logic [1:0] comp_rise_sync;
    logic [1:0] comp_fall_sync;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) comp_rise_sync <= 2'b00;
        else          comp_rise_sync <= {comp_rise_sync[0], comp};

    always_ff @(negedge clk or negedge reset_n)
        if (!reset_n) comp_fall_sync <= 2'b00;
        else          comp_fall_sync <= {comp_fall_sync[0], comp};

    // Both samples pass one more rising-edge register before any logic. The
    // falling-edge sample would otherwise reach the state in half a period,
    // which misses setup at the slow corner. The count gains one period of
    // constant latency, which the stored count takes out.
    logic comp_rise;
    logic comp_fall;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            comp_rise <= 1'b0;
            comp_fall <= 1'b0;
        end else begin
            comp_rise <= comp_rise_sync[1];
            comp_fall <= comp_fall_sync[1];
        end

    logic [1:0] cal_sync;
    logic       cal_last;
    logic       cal_start;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            cal_sync <= 2'b00;
            cal_last <= 1'b0;
        end else begin
            cal_sync <= {cal_sync[0], cal};
            cal_last <= cal_sync[1];
        end

    assign cal_start = cal_sync[1] && !cal_last;

    // hv is read at period 0 of each conversion frame, fine when the coarse
    // search ends.
    logic [1:0] hv_sync;
    logic [1:0] fine_sync;
    logic       rail_request;
    logic       fine_search;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            hv_sync   <= 2'b00;
            fine_sync <= 2'b00;
        end else begin
            hv_sync   <= {hv_sync[0], hv};
            fine_sync <= {fine_sync[0], fine};
        end

    assign rail_request = hv_sync[1];
    assign fine_search  = fine_sync[1];

    // -------------------------------------------------------------------------
    // State
    // -------------------------------------------------------------------------
    phase_t      phase,      phase_d;
    logic [1:0]  step,       step_d;
    logic [11:0] hold,       hold_d;
    logic [10:0] period,     period_d;
    logic [10:0] count,      count_d;
    logic        tripped,    tripped_d;
    logic [11:0] held_half,  held_half_d;
    logic        held_zero,  held_zero_d;
    logic [2:0]  bit_index,  bit_index_d;
    logic [6:0]  base,       base_d;
    logic [6:0]  trim_d;
    logic [2:0]  ftrim_d;
    logic [12:0] target,     target_d;
    logic [2:0]  settles,    settles_d;
    logic [11:0] low_found,  low_found_d;
    logic [11:0] low_above,  low_above_d;
    logic [12:0] best,       best_d;
    logic        first_in_band, first_in_band_d;
    logic [SUM_BITS-1:0]  sum,   sum_d;
    logic [PAIR_BITS-1:0] pairs, pairs_d;
    logic        vref_open,  vref_open_d;
    logic        failing,    failing_d;
    logic [1:0]  restarts,   restarts_d;
    logic [11:0] stored_half, stored_half_d;
    logic [9:0]  code_d;
    logic        code_hv_d;
    logic        over_d,     under_d,    valid_d;
    logic        cal_done_d, cal_fail_d;
    kind_t       kind,       kind_d;
    logic        rail,       rail_d;

    // Frame events, RAIL_LEAD periods later in a VIN33 frame
    function automatic logic earlier(input logic [10:0] now, input logic late, input logic [10:0] mark);
        return late ? now < mark + RAIL_LEAD : now < mark;
    endfunction

    function automatic logic reached(input logic [10:0] now, input logic late, input logic [10:0] mark);
        return late ? now == mark + RAIL_LEAD : now == mark;
    endfunction

    // -------------------------------------------------------------------------
    // Count
    // -------------------------------------------------------------------------
    // A pair of counts, 2*count and 2*count + 1, is judged at the end of each
    // period from the rising-edge sample and the falling-edge sample half a
    // period after it.
    logic        in_frame;
    logic        low;
    logic        ending,     ending_d;
    logic        counting,   counting_d;
    logic        frame_end;
    logic        armed;
    logic        first_pair;
    logic        trip;
    logic        pair_zero;
    logic [11:0] pair_half;
    logic [11:0] judged_half;
    logic        tripped_now;
    logic [11:0] frame_half;
    logic        frame_zero;
    logic        frame_notrip;
    logic [13:0] band_low;
    logic [14:0] near_low;
    logic [13:0] near_high;
    logic [SUM_BITS-1:0] pending;
    result_t     frame_result;

    // The count and the judgement of it are each registered, so that the trip
    // logic, the judge and the decisions taken at the frame's end each have a
    // whole period at the slow and cold corner. The last two periods of a
    // frame take no trip, so both registers hold the frame's count by then.
    assign in_frame   = phase != HOLD;
    assign rail       = kind == RAIL_FRAME;
    assign low        = kind == LOW_FRAME;

    // The frame's last period (ending) and the arming window (counting) are
    // decoded a period ahead from the present frame's kind, which holds from
    // period 0 to the end. A restart leaves them set for a period of the
    // hold at most, where in_frame masks them.
    assign ending_d   = in_frame && (low ? period == LOW_LAST - 11'd1 : reached(period, rail, FRAME_LAST - 11'd1));
    assign counting_d = in_frame && !earlier(period, rail, RAMP_START + ARM_COUNT - 11'd1) &&
                        (low ? period < LOW_LAST - 11'd2 : earlier(period, rail, FRAME_LAST - 11'd2));

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            ending   <= 1'b0;
            counting <= 1'b0;
        end else begin
            ending   <= ending_d;
            counting <= counting_d;
        end

    assign frame_end  = in_frame && ending;
    assign armed      = in_frame && !tripped && counting;
    assign first_pair = count == ARM_COUNT;
    assign trip       = armed && (comp_rise || comp_fall);

    // A comparator already high when armed reads as count 0
    assign pair_zero  = comp_rise && first_pair;
    assign pair_half  = !comp_rise         ? {count, 1'b1} :
                        first_pair         ? 12'd0         : {count, 1'b0};

    assign judged_half = tripped ? held_half : pair_half;
    assign tripped_now = tripped || trip;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            frame_half   <= NO_TRIP;
            frame_zero   <= 1'b0;
            frame_notrip <= 1'b1;
            band_low     <= 14'd0;
            near_low     <= 15'd0;
            near_high    <= 14'd0;
            pending      <= '0;
            frame_result <= '0;
        end else begin
            frame_half   <= tripped_now ? judged_half : NO_TRIP;
            frame_zero   <= tripped_now && (tripped ? held_zero : pair_zero);
            frame_notrip <= !tripped_now;
            band_low     <= {1'b0, target} - {1'b0, TOLERANCE};
            near_low     <= {2'b00, target} - {2'b00, best};
            near_high    <= {1'b0, target} + {1'b0, best};
            pending      <= sum - {{(SUM_BITS - 13){1'b0}}, target};
            frame_result <= judge(frame_half, frame_zero, frame_notrip, band_low, near_low, near_high,
                                  stored_half, pending);
        end

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------
    logic        abandon;
    logic        bracketed;
    logic [6:0]  bracket_code;
    logic [11:0] bracket_low;
    logic        bracket_wide;
    logic [2:0]  bracket_fine;
    logic        restart;
    logic [6:0]  search_code;
    logic [2:0]  fine_code;
    logic        fine_in_band;
    logic [13:0] offset;
    logic [13:0] reverse;
    logic [12:0] distance;

    assign search_code  = (frame_result.notrip || frame_result.above) ? trim : base;

    // Distance of the frame's count from the target, kept as best. Both
    // differences are formed side by side, so that it needs no negation.
    assign offset       = {2'b00, frame_half} - {1'b0, target};
    assign reverse      = {1'b0, target} - {2'b00, frame_half};
    assign distance     = offset[13] ? reverse[12:0] : offset[12:0];

    // A VREF frame with no trip counts as above, as in the coarse search
    assign fine_code    = (vref_open || frame_result.notrip ||
                           $signed(frame_result.accumulated) > $signed(FINE_FLOOR)) ? ftrim : base[2:0];
    assign fine_in_band = $signed(frame_result.accumulated) <= $signed(FINE_BAND) &&
                          $signed(frame_result.accumulated) >= -$signed(FINE_BAND);

    always_comb begin
        phase_d      = phase;
        step_d       = step;
        hold_d       = hold;
        period_d     = period;
        count_d      = reached(period, rail, RAMP_START - 11'd1) ? 11'd0 : count + 11'd1;
        tripped_d    = tripped;
        held_half_d  = held_half;
        held_zero_d  = held_zero;
        bit_index_d  = bit_index;
        base_d       = base;
        trim_d       = trim;
        ftrim_d      = ftrim;
        target_d     = target;
        settles_d    = settles;
        low_found_d  = low_found;
        low_above_d  = low_above;
        best_d       = best;
        first_in_band_d = first_in_band;
        sum_d        = sum;
        pairs_d      = pairs;
        vref_open_d  = vref_open;
        failing_d    = failing;
        restarts_d   = restarts;
        stored_half_d = stored_half;
        code_d       = code;
        code_hv_d    = code_hv;
        over_d       = over;
        under_d      = under;
        valid_d      = 1'b0;
        cal_done_d   = cal_done;
        cal_fail_d   = cal_fail;
        abandon      = 1'b0;
        bracketed    = 1'b0;
        bracket_code = trim;
        bracket_low  = low_found;
        bracket_fine = ftrim;
        bracket_wide = 1'b0;
        restart      = 1'b0;

        if (!in_frame) begin
            hold_d = hold + 12'd1;
            if (hold == HOLD_LAST) begin
                phase_d   = SETTLE;
                settles_d = 3'd0;
            end
        end else begin
            period_d = frame_end ? 11'd0 : period + 11'd1;

            if (trip) begin
                tripped_d   = 1'b1;
                held_half_d = pair_half;
                held_zero_d = pair_zero;
            end

            if (frame_end) begin
                tripped_d = 1'b0;
                unique case (phase)
                    // Repeat V015 frames until two counts agree, eight at most
                    SETTLE:
                        if (frame_result.missing) begin
                            abandon = 1'b1;
                        end else if (settles != 3'd0 && frame_result.agree) begin
                            phase_d     = SEARCH;
                            step_d      = 2'd0;
                            bit_index_d = 3'd6;
                            base_d      = 7'd0;
                        end else if (settles == SETTLE_LAST) begin
                            abandon = 1'b1;
                        end else begin
                            target_d  = {1'b0, judged_half};
                            settles_d = settles + 3'd1;
                        end

                    // One bit a V015 and VREF pair, from bit 6 down
                    SEARCH:
                        if (step == 2'd0) begin
                            if (frame_result.missing) begin
                                abandon = 1'b1;
                            end else begin
                                step_d   = 2'd1;
                                target_d = frame_result.spanned;
                            end
                        end else begin
                            step_d = 2'd0;
                            if (bit_index == 3'd0 && fine_search) begin
                                phase_d     = FINE;
                                trim_d      = search_code;
                                bit_index_d = 3'd2;
                                base_d      = 7'd0;
                                ftrim_d     = 3'b100;
                                sum_d       = '0;
                                pairs_d     = '0;
                                vref_open_d = 1'b0;
                            end else if (bit_index == 3'd0) begin
                                phase_d = BRACKET;
                                trim_d  = search_code;
                            end else begin
                                bit_index_d = bit_index - 3'd1;
                                base_d      = search_code;
                                trim_d      = search_code | (7'd1 << (bit_index - 3'd1));
                            end
                        end

                    // V015 and VREF at the found code, then at the code above it
                    BRACKET:
                        unique case (step)
                            2'd0, 2'd2:
                                if (frame_result.missing) begin
                                    abandon = 1'b1;
                                end else begin
                                    step_d   = step + 2'd1;
                                    target_d = frame_result.spanned;
                                    if (step == 2'd0) low_found_d = frame_half;
                                    else              low_above_d = frame_half;
                                end
                            2'd1: begin
                                best_d       = distance;
                                first_in_band_d = frame_result.in_band;
                                if (trim == 7'd127) begin
                                    bracketed    = 1'b1;
                                    bracket_wide = !frame_result.in_band;
                                end else begin
                                    step_d = 2'd2;
                                    trim_d = trim + 7'd1;
                                end
                            end
                            default: begin
                                bracketed    = 1'b1;
                                bracket_code = frame_result.closer ? trim : trim - 7'd1;
                                bracket_low  = frame_result.closer ? low_above : low_found;
                                bracket_wide = !(first_in_band || frame_result.in_band);
                            end
                        endcase

                    // FINE_PAIRS V015 and VREF pairs a bit, from ftrim[2] down.
                    // The bracket is skipped, because the fine legs can only add
                    // current above the coarse code. A VREF frame reading count 0
                    // ends the attempt too.
                    FINE:
                        if (step == 2'd0) begin
                            if (frame_result.missing) begin
                                abandon = 1'b1;
                            end else begin
                                step_d      = 2'd1;
                                target_d    = frame_result.spanned;
                                low_found_d = frame_half;
                            end
                        end else if (frame_result.zero) begin
                            abandon = 1'b1;
                        end else begin
                            step_d      = 2'd0;
                            sum_d       = frame_result.accumulated;
                            pairs_d     = pairs + 1'b1;
                            vref_open_d = vref_open || frame_result.notrip;
                            if (pairs == PAIR_LAST) begin
                                sum_d       = '0;
                                pairs_d     = '0;
                                vref_open_d = 1'b0;
                                if (bit_index == 3'd0) begin
                                    bracketed    = 1'b1;
                                    bracket_fine = fine_code;
                                    bracket_wide = !fine_in_band;
                                end else begin
                                    bit_index_d = bit_index - 3'd1;
                                    base_d      = {4'd0, fine_code};
                                    ftrim_d     = fine_code | (3'd1 << (bit_index - 3'd1));
                                end
                            end
                        end

                    // V015 at the kept code gives the stored count. It must agree
                    // with the bracket frame at that code, or with the last fine
                    // pair's, so that a glitch in this one frame cannot offset
                    // every later code.
                    STORE:
                        if (frame_result.missing || !frame_result.agree) begin
                            abandon = 1'b1;
                        end else begin
                            stored_half_d = frame_result.store_half;
                            cal_done_d    = 1'b1;
                            cal_fail_d    = failing;
                            phase_d       = CONVERT;
                        end

                    default:
                        valid_d = 1'b1;
                endcase
            end
        end

        // The last attempt goes on to the stored count even with a wide bracket
        if (bracketed) begin
            if (bracket_wide && restarts != RESTART_LIMIT) begin
                abandon = 1'b1;
            end else begin
                cal_fail_d = cal_fail || bracket_wide;
                failing_d  = bracket_wide;
                trim_d     = bracket_code;
                ftrim_d    = bracket_fine;
                target_d   = {1'b0, bracket_low};
                phase_d    = STORE;
            end
        end

        // A failed attempt restarts, or after the last restart converts anyway
        if (abandon) begin
            cal_fail_d = 1'b1;
            if (restarts != RESTART_LIMIT) begin
                restarts_d = restarts + 2'd1;
                restart    = 1'b1;
            end else begin
                cal_done_d = 1'b1;
                phase_d    = CONVERT;
            end
        end

        if (cal_start) begin
            restarts_d = 2'd0;
            cal_done_d = 1'b0;
            valid_d    = 1'b0;
            restart    = 1'b1;
        end

        if (restart) begin
            phase_d       = HOLD;
            step_d        = 2'd0;
            hold_d        = 12'd0;
            period_d      = 11'd0;
            tripped_d     = 1'b0;
            trim_d        = TRIM_START;
            ftrim_d       = 3'd0;
            stored_half_d = EMPTY_STORE;
            failing_d     = 1'b0;
        end

        // Results move only with their strobe. A request at the end of a
        // conversion frame suppresses valid, and the code must then hold too.
        if (valid_d) begin
            code_d    = frame_result.over ? 10'd1023 : frame_result.under ? 10'd0 : frame_result.difference;
            code_hv_d = rail;
            over_d    = frame_result.over;
            under_d   = frame_result.under;
        end
    end

    // -------------------------------------------------------------------------
    // Controls, decoded from the next state
    // -------------------------------------------------------------------------
    logic in_frame_d;
    logic gate_d;
    logic kick_d;

    // A conversion frame takes the rail or the input at its period 0 and
    // keeps it to its end. Calibration never uses the rail.
    always_comb begin
        unique case (phase_d)
            HOLD:                  kind_d = NO_FRAME;
            SEARCH, BRACKET, FINE: kind_d = kind_t'(step_d[0] ? HIGH_FRAME : LOW_FRAME);
            CONVERT:               kind_d = kind_t'(period_d != 11'd0 ? kind :
                                                    rail_request ? RAIL_FRAME : INPUT_FRAME);
            default:               kind_d = LOW_FRAME;
        endcase
    end

    // The events are timed by the present frame's kind, which is the next
    // period's too except at period 0, where every event is still ahead.
    // This keeps the sequence's decisions off the paths to the controls.
    assign in_frame_d = phase_d != HOLD;
    assign rail_d     = kind_d == RAIL_FRAME;
    assign gate_d     = in_frame_d && earlier(period_d, rail, GATE_CLOSE);

    // KICK pulls the ramp source's bias node down at the start of every wait,
    // so that the bias bank settles from above.
    assign kick_d     = !in_frame_d && hold_d < KICK_PERIODS;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            phase      <= HOLD;
            step       <= 2'd0;
            hold       <= 12'd0;
            period     <= 11'd0;
            count      <= 11'd0;
            tripped    <= 1'b0;
            held_half  <= 12'd0;
            held_zero  <= 1'b0;
            bit_index  <= 3'd0;
            base       <= 7'd0;
            trim       <= TRIM_START;
            ftrim      <= 3'd0;
            target     <= 13'd0;
            settles    <= 3'd0;
            low_found  <= 12'd0;
            low_above  <= 12'd0;
            best       <= 13'd0;
            first_in_band <= 1'b0;
            sum        <= '0;
            pairs      <= '0;
            vref_open  <= 1'b0;
            failing    <= 1'b0;
            restarts   <= 2'd0;
            stored_half <= EMPTY_STORE;
            code       <= 10'd0;
            code_hv    <= 1'b0;
            over       <= 1'b0;
            under      <= 1'b0;
            valid      <= 1'b0;
            cal_done   <= 1'b0;
            cal_fail   <= 1'b0;
            kind       <= NO_FRAME;
            sel_in     <= 1'b0;
            sel_lo     <= 1'b1;
            sel_hi     <= 1'b0;
            sel_hv     <= 1'b0;
            rst_x      <= 1'b1;
            rst_ramp   <= 1'b1;
            ped        <= 1'b0;
            kick       <= 1'b1;
        end else begin
            phase      <= phase_d;
            step       <= step_d;
            hold       <= hold_d;
            period     <= period_d;
            count      <= count_d;
            tripped    <= tripped_d;
            held_half  <= held_half_d;
            held_zero  <= held_zero_d;
            bit_index  <= bit_index_d;
            base       <= base_d;
            trim       <= trim_d;
            ftrim      <= ftrim_d;
            target     <= target_d;
            settles    <= settles_d;
            low_found  <= low_found_d;
            low_above  <= low_above_d;
            best       <= best_d;
            first_in_band <= first_in_band_d;
            sum        <= sum_d;
            pairs      <= pairs_d;
            vref_open  <= vref_open_d;
            failing    <= failing_d;
            restarts   <= restarts_d;
            stored_half <= stored_half_d;
            code       <= code_d;
            code_hv    <= code_hv_d;
            over       <= over_d;
            under      <= under_d;
            valid      <= valid_d;
            cal_done   <= cal_done_d;
            cal_fail   <= cal_fail_d;
            kind       <= kind_d;
            sel_in     <= gate_d && kind_d == INPUT_FRAME;
            sel_hi     <= gate_d && kind_d == HIGH_FRAME;
            sel_hv     <= gate_d && rail_d;
            sel_lo     <= !in_frame_d || (gate_d && kind_d == LOW_FRAME) || !earlier(period_d, rail, PEDESTAL);
            rst_x      <= !in_frame_d || earlier(period_d, rail, X_RELEASE);
            rst_ramp   <= !in_frame_d || earlier(period_d, rail, RAMP_START) || tripped_d;
            ped        <= in_frame_d && !earlier(period_d, rail, PEDESTAL);
            kick       <= kick_d;
        end

endmodule
