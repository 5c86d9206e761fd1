`timescale 1ps/1fs

// Start-up sequencer, band search and lock watch of the Hundel DLL, clocked by CK4.
// We precharge VCTRL and try the bands from the fastest with vwin on its inner (acquire) window:
// VCTRL below it steps to the next slower band, and LOCK needs 8 good cycles inside it.
// Once locked, ACQ switches vwin between the keep and acquire windows. Leaving the acquire window
// only sets DRIFT, while the keep window, LONG, SHORT or the tap code failing for 2 cycles drops
// LOCK one cycle ahead of the precharge that restarts the search from the fastest band.
module hundel_ctrl #(
  parameter int PRE_CYCLES  = 8,   // 53 ns at 150 MHz, over eight precharge time constants at every corner
  parameter int BAND_CYCLES = 16,
  parameter int LOCK_CYCLES = 8,
  parameter int LOSS_CYCLES = 2
) (
  input  logic       ck4,
  input  logic       rstb,
  input  logic       vlo, vhi,
  input  logic       long_flag, short_flag,
  input  logic [7:0] ph,
  input  logic [1:0] reg_addr,
  /* verilator lint_off UNUSEDSIGNAL */
  input  logic [7:0] reg_wdata,          // bits 6:4 are unused
  /* verilator lint_on UNUSEDSIGNAL */
  input  logic       reg_write,
  output logic [7:0] reg_rdata,
  output logic [1:0] band,
  output logic       en, pre, lock, fail,
  output logic       acq
);

  localparam logic [1:0] SLOWEST = 2'd3;

  // ACQ is high for the last two cycles of every eight while locked. The slot counter wraps at
  // FRAME_CYCLES by overflow, so it must stay a power of two.
  localparam int FRAME_CYCLES   = 8;
  localparam int ACQUIRE_CYCLES = 2;

  localparam logic [1:0] ADDR_CONTROL  = 2'd0;
  localparam logic [1:0] ADDR_STATUS   = 2'd1;
  localparam logic [1:0] ADDR_ATTEMPTS = 2'd2;
  localparam logic [1:0] ADDR_FLAGS    = 2'd3;

  typedef enum logic [2:0] {
    IDLE,
    PRECHARGE,
    ACQUIRE,
    LOCKED,
    RELEASE,
    FAILED
  } state_t;

  // reset and input synchronisers
  logic reset_n;

  hundel_reset_sync reset_sync (.clk(ck4), .rstb(rstb), .reset_n(reset_n));

  logic [3:0] flags;
  logic [7:0] phase;
  logic       vlo_s, vhi_s, long_s, short_s;

  hundel_sync #(.WIDTH(4)) flag_sync (
    .clk(ck4), .reset_n(reset_n),
    .in({short_flag, long_flag, vhi, vlo}), .out(flags));

  hundel_sync #(.WIDTH(8)) tap_sync (
    .clk(ck4), .reset_n(reset_n), .in(ph), .out(phase));

  assign {short_s, long_s, vhi_s, vlo_s} = flags;

  // window of each flag sample
  // vwin latches on the CK4 edge after ACQ changes, and its flags change just after that edge,
  // so the synchronisers hand us a decision two edges later. The flags read in a cycle therefore
  // belong to the ACQ of three cycles before. A decision latched on an edge where ACQ changed
  // was taken while the tap was moving, and we never use it.
  logic [2:0] acq_history;             // ACQ one, two and three cycles back
  logic       sample_valid, acquire_sample, keep_sample;

  always_ff @(posedge ck4 or negedge reset_n)
    if (!reset_n) acq_history <= '1;
    else          acq_history <= {acq_history[1:0], acq};

  assign sample_valid   = acq_history[2] == acq_history[1];
  assign acquire_sample = sample_valid && acq_history[2];
  assign keep_sample    = sample_valid && !acq_history[2];

  // tap code
  logic code_valid, code_harmonic;

  hundel_tap_code tap_code (.ph(phase), .valid(code_valid), .harmonic(code_harmonic));

  logic detector_good, in_window, keep_out;
  assign detector_good = !long_s && !short_s && code_valid;
  assign in_window     = acquire_sample && !vlo_s && !vhi_s && detector_good;
  assign keep_out      = keep_sample && (vlo_s || vhi_s);

  // control register
  logic       enable, force_band;
  logic [1:0] forced_band;
  logic       restart;

  always_ff @(posedge ck4 or negedge reset_n)
    if (!reset_n) begin
      enable      <= 1'b1;
      force_band  <= 1'b0;
      forced_band <= 2'd0;
      restart     <= 1'b0;
    end else begin
      restart <= 1'b0;
      if (reg_write && reg_addr == ADDR_CONTROL) begin
        enable      <= reg_wdata[0];
        force_band  <= reg_wdata[1];
        forced_band <= reg_wdata[3:2];
        restart     <= reg_wdata[7];
      end
    end

  // sequencer
  state_t     state;
  logic [4:0] timer;
  logic [3:0] good_count;
  logic [1:0] bad_count, keep_count;
  logic [2:0] slot;
  logic [7:0] attempts;
  logic [1:0] start_band;
  logic       drift;
  logic       decided;

  assign start_band = force_band ? forced_band : 2'd0;
  assign decided    = !force_band && timer >= 5'(BAND_CYCLES - 1);

  always_ff @(posedge ck4 or negedge reset_n)
    if (!reset_n) begin
      state      <= PRECHARGE;
      timer      <= '0;
      good_count <= '0;
      bad_count  <= '0;
      keep_count <= '0;
      slot       <= '0;
      attempts   <= 8'd1;
      band       <= 2'd0;
      pre        <= 1'b1;
      en         <= 1'b0;
      lock       <= 1'b0;
      fail       <= 1'b0;
      acq        <= 1'b1;
      drift      <= 1'b0;
    end else if (!enable && lock) begin
      state <= RELEASE;
      lock  <= 1'b0;
      acq   <= 1'b1;
    end else if (!enable) begin
      state      <= IDLE;
      timer      <= '0;
      good_count <= '0;
      bad_count  <= '0;
      band       <= start_band;
      pre        <= 1'b1;
      en         <= 1'b0;
      fail       <= 1'b0;
      acq        <= 1'b1;
    end else if (restart && lock) begin
      // LOCK falls a cycle ahead of PRE, so the capture side hears of it before the phases move
      state <= RELEASE;
      lock  <= 1'b0;
      acq   <= 1'b1;
    end else if (restart || state == IDLE || state == RELEASE) begin
      state      <= PRECHARGE;
      timer      <= '0;
      good_count <= '0;
      bad_count  <= '0;
      attempts   <= attempts + 8'(attempts != 8'hff);
      band       <= start_band;
      pre        <= 1'b1;
      en         <= 1'b0;
      fail       <= 1'b0;
      acq        <= 1'b1;
      drift      <= 1'b0;
    end else begin
      case (state)

        PRECHARGE: begin
          timer <= timer + 5'd1;
          if (timer == 5'(PRE_CYCLES - 1)) begin
            state      <= ACQUIRE;
            timer      <= '0;
            good_count <= '0;
            bad_count  <= '0;
            pre        <= 1'b0;
            en         <= 1'b1;
          end
        end

        // The band is judged from its decision time on, and only on a fault that lasts
        // LOSS_CYCLES. VHI is normal before then, since the precharge level sits above the window.
        ACQUIRE: begin
          if (timer != 5'h1f)
            timer <= timer + 5'd1;
          good_count <= in_window ? good_count + 4'd1 : '0;
          bad_count  <= in_window ? '0 : bad_count + 2'(bad_count != 2'd3);

          if (in_window && good_count == 4'(LOCK_CYCLES - 1)) begin
            state      <= LOCKED;
            bad_count  <= '0;
            keep_count <= '0;
            slot       <= '0;
            lock       <= 1'b1;
            acq        <= 1'b0;
          end else if (decided && !in_window && bad_count >= 2'(LOSS_CYCLES - 1)) begin
            // VLO with LONG steps on VLO: a line under 4T/7 also sets LONG at release
            if (vlo_s && band != SLOWEST) begin
              state <= PRECHARGE;
              timer <= '0;
              band  <= band + 2'd1;
              pre   <= 1'b1;
              en    <= 1'b0;
            end else begin
              // VLO in the slowest band, VHI, SHORT, an invalid or harmonic code, and LONG with
              // VLO clear in the fastest band (reference above the range) leave no next step
              state <= FAILED;
              fail  <= 1'b1;
              pre   <= 1'b1;
              en    <= 1'b0;
            end
          end
        end

        LOCKED: begin
          slot      <= slot + 3'd1;
          acq       <= 3'(slot + 3'd1) >= 3'(FRAME_CYCLES - ACQUIRE_CYCLES);
          bad_count <= detector_good ? '0 : bad_count + 2'd1;
          if (keep_sample)
            keep_count <= keep_out ? keep_count + 2'd1 : '0;
          if (acquire_sample && (vlo_s || vhi_s))
            drift <= 1'b1;

          if ((!detector_good && bad_count == 2'(LOSS_CYCLES - 1))
              || (keep_out && keep_count == 2'(LOSS_CYCLES - 1))) begin
            state <= RELEASE;
            lock  <= 1'b0;
            acq   <= 1'b1;
          end
        end

        FAILED: ;

        default: begin
          state <= PRECHARGE;
          timer <= '0;
        end

      endcase
    end

  // register read
  always_comb
    case (reg_addr)
      ADDR_CONTROL:  reg_rdata = {4'd0, forced_band, force_band, enable};
      ADDR_STATUS:   reg_rdata = {1'b0, drift, en, pre, band, fail, lock};
      ADDR_ATTEMPTS: reg_rdata = attempts;
      ADDR_FLAGS:    reg_rdata = {2'd0, code_harmonic, code_valid, short_s, long_s, vhi_s, vlo_s};
      default:       reg_rdata = '0;
    endcase

endmodule
