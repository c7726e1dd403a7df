// Skorect calibration sequencer
`timescale 1ns / 1ps

module skorect_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       rdy,
  input  logic       hi,
  input  logic       c1,
  input  logic       c2,
  output logic       cal,
  output logic       act,
  output logic [4:0] t1,
  output logic [4:0] t2,
  output logic       done,
  output logic       sat
);

  localparam logic [4:0] RESET_CODE = 5'b10000;

  // CAL follows 8 consecutive clocks of HI, or the time-out after the first
  // ACT, so that a rail that never reaches the running range is still trimmed.
  localparam int HI_CLOCKS = 8;
  localparam int TIMEOUT_CLOCKS = 512;
  localparam int BIT_CLOCKS = 8;
  localparam int HANDOVER_CLOCKS = 2;

  typedef enum logic [2:0] {
    WAIT_RDY,
    UNCAL,
    SEARCH,
    HANDOVER,
    ACTIVE
  } state_t;

  state_t      state;
  logic [2:0]  count;
  logic [2:0]  bit_index;
  logic [2:0]  hi_count;
  logic [8:0]  timer;
  logic        arm_n;
  logic [1:0]  run_sync;
  logic        run_n;
  logic [1:0]  hi_sync;
  logic [1:0]  c1_sync;
  logic [1:0]  c2_sync;
  logic        last_clock;
  logic        start_cal;

  // Release the sequencer two clocks after RST_N and RDY are both high
  // Either one low clears it at once, so a field loss leaves no switch enabled
  // and no code from before the loss. The release is synchronous, and every
  // register then holds its reset value until the first state change.
  assign arm_n = rst_n & rdy;

  always_ff @(posedge clk or negedge arm_n) begin
    if (!arm_n)
      run_sync <= 2'b00;
    else
      run_sync <= {run_sync[0], 1'b1};
  end

  assign run_n = run_sync[1];

  // Synchronise the analog inputs
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      hi_sync <= 2'b00;
      c1_sync <= 2'b00;
      c2_sync <= 2'b00;
    end else begin
      hi_sync <= {hi_sync[0], hi};
      c1_sync <= {c1_sync[0], c1};
      c2_sync <= {c2_sync[0], c2};
    end
  end

  assign last_clock = (count == 3'(BIT_CLOCKS - 1));
  assign start_cal = (hi_sync[1] && hi_count == 3'(HI_CLOCKS - 1))
                   || timer == 9'(TIMEOUT_CLOCKS - 1);

  // Sequence and SAR search
  // A high comparator output with the input shorted means that its threshold
  // lies above zero. The bit under test is then cleared, since a lower code
  // lowers the threshold.
  always_ff @(posedge clk or negedge run_n) begin
    if (!run_n) begin
      state     <= WAIT_RDY;
      count     <= '0;
      bit_index <= '0;
      hi_count  <= '0;
      timer     <= '0;
      cal       <= 1'b0;
      act       <= 1'b0;
      t1        <= RESET_CODE;
      t2        <= RESET_CODE;
      done      <= 1'b0;
      sat       <= 1'b0;
    end else begin
      case (state)
        WAIT_RDY: begin
          // Switch uncalibrated with the reset code
          state    <= UNCAL;
          act      <= 1'b1;
          hi_count <= '0;
          timer    <= '0;
        end

        UNCAL: begin
          timer    <= timer + 1'b1;
          hi_count <= hi_sync[1] ? hi_count + 1'b1 : '0;
          if (start_cal) begin
            state     <= SEARCH;
            count     <= '0;
            bit_index <= 3'd4;
            act       <= 1'b0;
            cal       <= 1'b1;
            t1        <= RESET_CODE;
            t2        <= RESET_CODE;
          end
        end

        SEARCH: begin
          count <= count + 1'b1;
          if (last_clock) begin
            // Decide this bit and try the next one
            t1[bit_index] <= ~c1_sync[1];
            t2[bit_index] <= ~c2_sync[1];
            if (bit_index == 3'd0) begin
              state <= HANDOVER;
              count <= '0;
              cal   <= 1'b0;
            end else begin
              t1[bit_index - 1'b1] <= 1'b1;
              t2[bit_index - 1'b1] <= 1'b1;
              bit_index <= bit_index - 1'b1;
            end
          end
        end

        HANDOVER: begin
          if (count == 3'(HANDOVER_CLOCKS - 1)) begin
            state <= ACTIVE;
            act   <= 1'b1;
            done  <= 1'b1;
            sat   <= (t1 == 5'd0) || (t1 == 5'd31) || (t2 == 5'd0) || (t2 == 5'd31);
          end else begin
            count <= count + 1'b1;
          end
        end

        ACTIVE: begin
        end

        default: begin
          state <= WAIT_RDY;
        end
      endcase
    end
  end

endmodule
