`timescale 1ps/1fs

// Start-up sequencer, band search and lock watch of the Hundel DLL, clocked by CK4.
// After reset we precharge VCTRL, then try the bands from the fastest (BAND 0) and read the
// flags 16 cycles after each release: VLO steps to the next slower band, anything else that
// is not on its way to lock is FAIL. LOCK needs 8 good cycles in a row and drops after 2 bad
// ones, after which the whole search starts again from the fastest band.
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
  output logic       en, pre, lock, fail
);

  localparam logic [1:0] SLOWEST = 2'd3;

  localparam logic [1:0] ADDR_CONTROL  = 2'd0;
  localparam logic [1:0] ADDR_STATUS   = 2'd1;
  localparam logic [1:0] ADDR_ATTEMPTS = 2'd2;
  localparam logic [1:0] ADDR_FLAGS    = 2'd3;

  typedef enum logic [2:0] {
    IDLE,
    PRECHARGE,
    ACQUIRE,
    LOCKED,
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

  // tap code
  logic code_valid, code_harmonic;

  hundel_tap_code tap_code (.ph(phase), .valid(code_valid), .harmonic(code_harmonic));

  logic in_lock;
  assign in_lock = !vlo_s && !vhi_s && !long_s && !short_s && code_valid;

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
  logic [1:0] bad_count;
  logic [7:0] attempts;
  logic [1:0] start_band;
  logic       decide;

  assign start_band = force_band ? forced_band : 2'd0;
  assign decide     = !force_band && timer == 5'(BAND_CYCLES - 1);

  always_ff @(posedge ck4 or negedge reset_n)
    if (!reset_n) begin
      state      <= PRECHARGE;
      timer      <= '0;
      good_count <= '0;
      bad_count  <= '0;
      attempts   <= 8'd1;
      band       <= 2'd0;
      pre        <= 1'b1;
      en         <= 1'b0;
      lock       <= 1'b0;
      fail       <= 1'b0;
    end else if (!enable) begin
      state      <= IDLE;
      timer      <= '0;
      good_count <= '0;
      bad_count  <= '0;
      band       <= start_band;
      pre        <= 1'b1;
      en         <= 1'b0;
      lock       <= 1'b0;
      fail       <= 1'b0;
    end else if (restart || state == IDLE) begin
      state      <= PRECHARGE;
      timer      <= '0;
      good_count <= '0;
      bad_count  <= '0;
      attempts   <= attempts + 8'(attempts != 8'hff);
      band       <= start_band;
      pre        <= 1'b1;
      en         <= 1'b0;
      lock       <= 1'b0;
      fail       <= 1'b0;
    end else begin
      case (state)

        PRECHARGE: begin
          timer <= timer + 5'd1;
          if (timer == 5'(PRE_CYCLES - 1)) begin
            state      <= ACQUIRE;
            timer      <= '0;
            good_count <= '0;
            pre        <= 1'b0;
            en         <= 1'b1;
          end
        end

        // The flags are read once, at the end of the band's time. VHI is normal until
        // then, since the precharge level sits just above the window.
        ACQUIRE: begin
          if (timer != 5'h1f)
            timer <= timer + 5'd1;
          good_count <= in_lock ? good_count + 4'd1 : '0;

          if (in_lock && good_count == 4'(LOCK_CYCLES - 1)) begin
            state     <= LOCKED;
            bad_count <= '0;
            lock      <= 1'b1;
          end else if (decide) begin
            // VLO with LONG steps on VLO: a line under 4T/7 also sets LONG at release
            if (vlo_s) begin
              if (band == SLOWEST) begin
                state <= FAILED;
                fail  <= 1'b1;
                pre   <= 1'b1;
                en    <= 1'b0;
              end else begin
                state <= PRECHARGE;
                timer <= '0;
                band  <= band + 2'd1;
                pre   <= 1'b1;
                en    <= 1'b0;
              end
            end else if (!in_lock) begin
              // VHI, SHORT, an invalid or harmonic code, and LONG with VLO clear in the
              // fastest band (reference above the range) all leave no next step
              state <= FAILED;
              fail  <= 1'b1;
              pre   <= 1'b1;
              en    <= 1'b0;
            end
          end else if (!force_band && timer >= 5'(BAND_CYCLES) && !in_lock) begin
            // past the band's time only a lock on its way may go on
            state <= FAILED;
            fail  <= 1'b1;
            pre   <= 1'b1;
            en    <= 1'b0;
          end
        end

        LOCKED: begin
          bad_count <= in_lock ? 2'd0 : bad_count + 2'd1;
          if (!in_lock && bad_count == 2'(LOSS_CYCLES - 1)) begin
            state      <= PRECHARGE;
            timer      <= '0;
            good_count <= '0;
            attempts   <= attempts + 8'(attempts != 8'hff);
            band       <= start_band;
            pre        <= 1'b1;
            en         <= 1'b0;
            lock       <= 1'b0;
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
      ADDR_STATUS:   reg_rdata = {2'd0, en, pre, band, fail, lock};
      ADDR_ATTEMPTS: reg_rdata = attempts;
      ADDR_FLAGS:    reg_rdata = {2'd0, code_harmonic, code_valid, short_s, long_s, vhi_s, vlo_s};
      default:       reg_rdata = '0;
    endcase

endmodule
