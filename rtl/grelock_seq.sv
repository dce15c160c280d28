// Sequencer, band search and lock detector

module grelock_seq (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        run,
    input  logic        ref_ok_s,
    input  logic        vlo_s,
    input  logic        vhi_s,
    input  logic [9:0]  fbsum,
    input  logic [7:0]  winlen,
    input  logic        manual,
    input  logic [3:0]  manual_band,
    input  logic        restart,
    output logic [3:0]  band,
    output logic        hold_q,
    output logic        pd_en_q,
    output logic        fb_rst_q,
    output logic        fb_en_q,
    output logic        locked_q,
    output logic        oor_q,
    output logic        search_done,
    output logic        lost_lock,
    output logic        drift,
    output logic [7:0]  last_diff
);

  localparam logic [7:0] T_OSC    = 8'd16;  // oscillator start, about 200 ns
  localparam logic [7:0] T_FB     = 8'd4;   // converter start before the dividers run
  localparam logic [7:0] T_SETTLE = 8'd8;   // band switch and vmid settle before a count
  localparam logic [7:0] T_PRE    = 8'd6;   // dividers held before a release
  localparam logic [2:0] MAX_QUAL = 3'd4;   // release attempts after a search
  localparam logic [1:0] L_SYNC   = 2'd2;   // count latency after a release
  // The steady span holds 1020 counts, so a slip of 0.2% or more moves the count by at least two, past the one
  // count that a feedback edge in the synchroniser's aperture can add or take away in a locked loop.
  localparam logic [7:0] T_STEADY = 8'd255;

  typedef enum logic [2:0] {
    S_OFF, S_START, S_SEARCH, S_PRE, S_QUAL, S_LOCKED, S_HOLDOVER, S_FAIL
  } state_t;

  state_t             st;
  logic [7:0]         tmr;
  logic               in_win;
  logic [7:0]         wcnt, wlen;
  logic [9:0]         s0;
  logic [2:0]         step;
  logic [3:0]         trial, res, band_a;
  logic signed [10:0] d_a;
  logic               relock, qwin;
  logic signed [9:0]  acc_ref;
  logic [2:0]         tries;
  logic               vlo_seen, vhi_seen;
  logic [9:0]         expect_sum;
  logic [1:0]         dly;

  logic               wend;
  logic [9:0]         count;
  logic signed [10:0] diff;
  logic signed [9:0]  acc;
  logic signed [10:0] moved;
  logic               acc_ok, steady;
  logic [7:0]         step_len;
  logic [3:0]         res_n;
  logic               lo, hi;

  // end a window and take its count
  assign wend  = in_win && (wcnt == wlen);
  assign count = fbsum - s0;
  assign diff  = $signed({1'b0, count}) - $signed({1'b0, wlen, 2'b00});

  // accumulate phase since the release
  assign acc    = $signed(fbsum - expect_sum);
  assign acc_ok = (acc >= -10'sd2) && (acc <= 10'sd2);
  assign moved  = acc - acc_ref;
  assign steady = !qwin || ((moved >= -11'sd1) && (moved <= 11'sd1));

  // shorten the coarse search windows
  always_comb
    case (step)
      3'd0, 3'd1: step_len = winlen >> 2;
      3'd2:       step_len = winlen >> 1;
      default:    step_len = winlen;
    endcase

  assign res_n = (diff < 0) ? trial : res;
  assign lo    = vlo_seen || vlo_s;
  assign hi    = vhi_seen || vhi_s;

  function automatic logic [10:0] mag(input logic signed [10:0] x);
    return (x < 0) ? -x : x;
  endfunction

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      st          <= S_OFF;
      tmr         <= '0;
      in_win      <= 1'b0;
      wcnt        <= '0;
      wlen        <= 8'd84;
      s0          <= '0;
      step        <= '0;
      trial       <= 4'd8;
      res         <= '0;
      band_a      <= '0;
      d_a         <= '0;
      relock      <= 1'b0;
      qwin        <= 1'b0;
      acc_ref     <= '0;
      tries       <= '0;
      vlo_seen    <= 1'b0;
      vhi_seen    <= 1'b0;
      expect_sum  <= '0;
      dly         <= '0;
      band        <= 4'd8;
      hold_q      <= 1'b1;
      pd_en_q     <= 1'b0;
      fb_rst_q    <= 1'b1;
      fb_en_q     <= 1'b0;
      locked_q    <= 1'b0;
      oor_q       <= 1'b0;
      search_done <= 1'b0;
      lost_lock   <= 1'b0;
      drift       <= 1'b0;
      last_diff   <= '0;
    end else begin
      search_done <= 1'b0;
      lost_lock   <= 1'b0;
      drift       <= 1'b0;

      // run the window and the expected count
      if (in_win) wcnt <= wcnt + 8'd1;
      if (wend) in_win <= 1'b0;

      // the steady span's count can pass the counter's range: report windows only
      if (wend && !(st == S_QUAL && qwin))
        last_diff <= (diff > 11'sd127) ? 8'sd127 : (diff < -11'sd128) ? -8'sd128 : diff[7:0];
      if (dly != 0) dly <= dly - 2'd1;
      else expect_sum <= expect_sum + 10'd4;

      if (!run) begin
        // stop: hold the loop, oscillator path off
        st       <= S_OFF;
        in_win   <= 1'b0;
        hold_q   <= 1'b1;
        pd_en_q  <= 1'b0;
        fb_rst_q <= 1'b1;
        fb_en_q  <= 1'b0;
        locked_q <= 1'b0;
        oor_q    <= 1'b0;
      end else if (restart) begin
        // start again from vmid
        st       <= S_START;
        tmr      <= '0;
        in_win   <= 1'b0;
        hold_q   <= 1'b1;
        pd_en_q  <= 1'b0;
        fb_rst_q <= 1'b1;
        locked_q <= 1'b0;
        oor_q    <= 1'b0;
      end else if (!ref_ok_s) begin
        // freeze the loop while the reference is away
        in_win   <= 1'b0;
        pd_en_q  <= 1'b0;
        fb_rst_q <= 1'b1;
        locked_q <= 1'b0;
        case (st)
          S_PRE, S_QUAL, S_LOCKED, S_HOLDOVER: st <= S_HOLDOVER;
          S_FAIL: ;
          default: begin
            st     <= S_START;
            tmr    <= '0;
            hold_q <= 1'b1;
          end
        endcase
      end else begin
        case (st)
          S_OFF: begin
            st  <= S_START;
            tmr <= '0;
          end

          // start the oscillator path, then search
          S_START: begin
            tmr <= tmr + 8'd1;
            if (tmr == T_OSC) fb_en_q <= 1'b1;
            if (tmr == T_OSC + T_FB) fb_rst_q <= 1'b0;
            if (tmr == T_OSC + T_FB + T_SETTLE) begin
              tmr <= '0;
              if (manual) begin
                band   <= manual_band;
                st     <= S_PRE;
                relock <= 1'b0;
                tries  <= '0;
              end else begin
                st    <= S_SEARCH;
                step  <= '0;
                trial <= 4'd8;
                res   <= '0;
                band  <= 4'd8;
              end
            end
          end

          // search b3..b0, then the nearer of two
          S_SEARCH: begin
            if (!in_win) begin
              tmr <= tmr + 8'd1;
              if (tmr == T_SETTLE) begin
                tmr    <= '0;
                in_win <= 1'b1;
                wcnt   <= 8'd1;
                wlen   <= step_len;
                s0     <= fbsum;
              end
            end else if (wend) begin
              tmr <= '0;
              if (step < 3'd3) begin
                res   <= res_n;
                trial <= res_n | (4'b0100 >> step);
                band  <= res_n | (4'b0100 >> step);
                step  <= step + 3'd1;
              end else if (step == 3'd3) begin
                res    <= res_n;
                band_a <= trial;
                d_a    <= diff;
                if (diff < 0 && trial == 4'd15) begin
                  st          <= S_PRE;
                  search_done <= 1'b1;
                  relock      <= 1'b0;
                  tries       <= '0;
                end else begin
                  band <= (diff < 0) ? trial + 4'd1 : trial - 4'd1;
                  step <= 3'd4;
                end
              end else begin
                if (mag(diff) >= mag(d_a)) band <= band_a;
                st          <= S_PRE;
                search_done <= 1'b1;
                relock      <= 1'b0;
                tries       <= '0;
              end
            end
          end

          // hold the dividers, then release at one edge
          S_PRE: begin
            tmr      <= tmr + 8'd1;
            hold_q   <= !relock;
            pd_en_q  <= 1'b0;
            fb_rst_q <= 1'b1;
            if (tmr == T_PRE) begin
              tmr        <= '0;
              hold_q     <= 1'b0;
              pd_en_q    <= 1'b1;
              fb_rst_q   <= 1'b0;
              expect_sum <= fbsum;
              dly        <= L_SYNC;
              in_win     <= 1'b1;
              wcnt       <= 8'd1;
              // The settling half window outlasts the 400 ns relock, so the steady span starts settled.
              wlen       <= winlen >> 1;
              s0         <= fbsum;
              qwin       <= 1'b0;
              vlo_seen   <= 1'b0;
              vhi_seen   <= 1'b0;
              st         <= S_QUAL;
            end
          end

          // qualify: a settling half window, then a steady span with the count held within one
          S_QUAL: begin
            vlo_seen <= lo;
            vhi_seen <= hi;
            if (wend) begin
              if ((hi && band == 4'd15) || (lo && band == 4'd0)) begin
                st       <= S_FAIL;
                oor_q    <= 1'b1;
                hold_q   <= 1'b1;
                pd_en_q  <= 1'b0;
                fb_rst_q <= 1'b1;
              end else if (acc_ok && steady && !lo && !hi) begin
                in_win   <= 1'b1;
                wcnt     <= 8'd1;
                wlen     <= qwin ? winlen : T_STEADY;
                s0       <= fbsum;
                vlo_seen <= 1'b0;
                vhi_seen <= 1'b0;
                qwin     <= 1'b1;
                acc_ref  <= acc;
                if (qwin) begin
                  st       <= S_LOCKED;
                  locked_q <= 1'b1;
                end
              end else if (relock) begin
                st      <= S_SEARCH;
                tmr     <= '0;
                hold_q  <= 1'b1;
                pd_en_q <= 1'b0;
                step    <= '0;
                trial   <= 4'd8;
                res     <= '0;
                band    <= 4'd8;
              end else if (tries == MAX_QUAL - 3'd1) begin
                st       <= S_FAIL;
                oor_q    <= 1'b1;
                hold_q   <= 1'b1;
                pd_en_q  <= 1'b0;
                fb_rst_q <= 1'b1;
              end else begin
                tries <= tries + 3'd1;
                tmr   <= '0;
                st    <= S_PRE;
                if (hi) band <= band + 4'd1;
                else if (lo) band <= band - 4'd1;
              end
            end
          end

          // watch the count while locked
          S_LOCKED: begin
            if (vlo_s || vhi_s) drift <= 1'b1;
            if (wend) begin
              if (!acc_ok) begin
                lost_lock <= 1'b1;
                locked_q  <= 1'b0;
                relock    <= 1'b1;
                tmr       <= '0;
                st        <= S_PRE;
              end else begin
                in_win <= 1'b1;
                wcnt   <= 8'd1;
                wlen   <= winlen;
                s0     <= fbsum;
              end
            end
          end

          // relock from the held control voltage
          S_HOLDOVER: begin
            relock <= 1'b1;
            tmr    <= '0;
            st     <= S_PRE;
          end

          // out of range: hold until restart
          default: begin
            hold_q   <= 1'b1;
            pd_en_q  <= 1'b0;
            fb_rst_q <= 1'b1;
          end
        endcase
      end
    end

endmodule
