// Trim code of the multiplier's offset DAC, from the pins or from an on-chip calibration.
// From reset the code follows pin_code, so production trim can step it from a tester or fuses.
// A rising edge on cal_start parks the inputs and runs the production search with the auto-zeroed
// integrating comparator: the sign at code 0, then magnitude bits 4 to 0 from the top, each kept
// only while the comparator still shows the first sign. Every decision gets a fresh auto-zero while
// the DAC settles, a long integration and one strobe. The result holds until reset or the next
// cal_start, and a cal_start during a calibration starts it again.
module trim_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [5:0] pin_code,
  input  logic       cal_start,
  input  logic       cmp,
  output logic       cmp_az,
  output logic       cmp_strobe,
  output logic [5:0] code,
  output logic       park,
  output logic       cal_busy,
  output logic       cal_done
);

  // Auto-zero before the first decision, which also covers the park and the step to code 0. The
  // comparator resets its offset storage directly for about 0.45 us after cal_busy rises and then
  // through its slow reset (1.2 us at tt); 640 cycles (5.12 us) give the direct sample's noise almost
  // four of those time constants to fade.
  localparam int unsigned NAZ = 640;

  // Auto-zero from every code step to the integration. Four times the slowest settling of a step
  // to a quarter LSB (35.0 ns, 31 to 0 at ss_hot, extracted core) is 140 ns, and 19 cycles (152 ns)
  // keep a cycle and a half over it. The comparator needs at least 8 cycles of az.
  localparam int unsigned NS = 19;

  // Integration window, az low up to the strobe. 640 cycles (5.12 us) bring the macro's own noise
  // at rest under the comparator's, whose stored correction sets the rest of a decision's noise.
  localparam int unsigned NI = 640;

  // The latch resolves within the strobe's own cycle, and cmp then takes two more cycles through
  // its synchroniser before it is read.
  localparam int unsigned ND = 2;

  localparam int unsigned Longest = (NAZ > NI) ? ((NAZ > NS) ? NAZ : NS) : ((NI > NS) ? NI : NS);
  localparam int unsigned CountWidth = $clog2(Longest + 1);

  typedef enum logic [2:0] {
    StPin,
    StAutoZero,
    StIntegrate,
    StStrobe,
    StDecide,
    StDone
  } state_e;

  // reset synchroniser
  logic [1:0] rst_sync_q;
  logic       rst_sync_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      rst_sync_q <= '0;
    end else begin
      rst_sync_q <= {rst_sync_q[0], 1'b1};
    end
  end

  assign rst_sync_n = rst_sync_q[1];

  // input synchronisers
  logic [5:0] pin_meta_q, pin_sync_q, pin_last_q;
  logic [1:0] start_sync_q;
  logic       start_last_q;
  logic [1:0] cmp_sync_q;

  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      pin_meta_q   <= '0;
      pin_sync_q   <= '0;
      pin_last_q   <= '0;
      start_sync_q <= '0;
      start_last_q <= 1'b0;
      cmp_sync_q   <= '0;
    end else begin
      pin_meta_q   <= pin_code;
      pin_sync_q   <= pin_meta_q;
      pin_last_q   <= pin_sync_q;
      start_sync_q <= {start_sync_q[0], cal_start};
      start_last_q <= start_sync_q[1];
      cmp_sync_q   <= {cmp_sync_q[0], cmp};
    end
  end

  logic start_rise, cmp_high, pin_steady;

  assign start_rise = start_sync_q[1] & ~start_last_q;
  assign cmp_high   = cmp_sync_q[1];

  // The pins are synchronised bit by bit, so a sample taken while pin_code moves can mix old and
  // new bits. The code takes a pin value only once two samples in a row agree, to keep such a
  // value off the DAC.
  assign pin_steady = (pin_sync_q == pin_last_q);

  // sequencer
  state_e                state_q, state_d;
  logic [CountWidth-1:0] count_q, count_d;
  logic                  expired_q;
  logic [2:0]            bit_q, bit_d;
  logic                  first_q, first_d;
  logic [5:0]            code_q, code_d;
  logic                  park_q, park_d;
  logic                  az_q, az_d;
  logic                  strobe_q, strobe_d;
  logic                  busy_q, busy_d;
  logic                  done_q, done_d;

  always_comb begin
    state_d  = state_q;
    count_d  = count_q;
    bit_d    = bit_q;
    first_d  = first_q;
    code_d   = code_q;
    park_d   = park_q;
    az_d     = 1'b0;
    strobe_d = 1'b0;
    busy_d   = busy_q;
    done_d   = done_q;

    unique case (state_q)
      StPin: begin
        if (pin_steady) begin
          code_d = pin_sync_q;
        end
      end

      StAutoZero: begin
        if (expired_q) begin
          state_d = StIntegrate;
          count_d = CountWidth'(NI - 1);
        end else begin
          az_d    = 1'b1;
          count_d = count_q - 1'b1;
        end
      end

      StIntegrate: begin
        if (expired_q) begin
          state_d  = StStrobe;
          strobe_d = 1'b1;
        end else begin
          count_d = count_q - 1'b1;
        end
      end

      StStrobe: begin
        state_d = StDecide;
        count_d = CountWidth'(ND - 1);
      end

      StDecide: begin
        if (!expired_q) begin
          count_d = count_q - 1'b1;
        end else if (bit_q == 3'd5) begin
          // cmp high means Vout > 0, which a negative code corrects
          first_d = cmp_high;
          code_d  = {cmp_high, 5'b10000};
          bit_d   = 3'd4;
          az_d    = 1'b1;
          state_d = StAutoZero;
          count_d = CountWidth'(NS - 1);
        end else begin
          if (cmp_high != first_q) begin
            code_d[bit_q] = 1'b0;
          end
          if (bit_q == 3'd0) begin
            state_d = StDone;
            park_d  = 1'b0;
            busy_d  = 1'b0;
            done_d  = 1'b1;
          end else begin
            code_d[bit_q - 1'b1] = 1'b1;
            bit_d   = bit_q - 1'b1;
            az_d    = 1'b1;
            state_d = StAutoZero;
            count_d = CountWidth'(NS - 1);
          end
        end
      end

      StDone: ;

      default: state_d = StPin;
    endcase

    // a cal_start in any state begins a calibration
    if (start_rise) begin
      state_d  = StAutoZero;
      count_d  = CountWidth'(NAZ - 1);
      bit_d    = 3'd5;
      code_d   = '0;
      park_d   = 1'b1;
      az_d     = 1'b1;
      strobe_d = 1'b0;
      busy_d   = 1'b1;
      done_d   = 1'b0;
    end
  end

  // The end of a count is registered, because the zero test of a long count rides on the borrow
  // chain of its decrement and would otherwise sit in front of the code logic.
  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      expired_q <= 1'b1;
    end else begin
      expired_q <= (count_d == '0);
    end
  end

  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      state_q  <= StPin;
      count_q  <= '0;
      bit_q    <= 3'd5;
      first_q  <= 1'b0;
      code_q   <= '0;
      park_q   <= 1'b0;
      az_q     <= 1'b0;
      strobe_q <= 1'b0;
      busy_q   <= 1'b0;
      done_q   <= 1'b0;
    end else begin
      state_q  <= state_d;
      count_q  <= count_d;
      bit_q    <= bit_d;
      first_q  <= first_d;
      code_q   <= code_d;
      park_q   <= park_d;
      az_q     <= az_d;
      strobe_q <= strobe_d;
      busy_q   <= busy_d;
      done_q   <= done_d;
    end
  end

  assign code       = code_q;
  assign park       = park_q;
  assign cmp_az     = az_q;
  assign cmp_strobe = strobe_q;
  assign cal_busy   = busy_q;
  assign cal_done   = done_q;

endmodule
