// Skorect calibration sequencer
`timescale 1ns / 1ps

module skorect_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       rdy,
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

  // CAL rises on the 8th clock edge after RDY. The two synchroniser stages and
  // the exit from WAIT_RDY take three of them.
  localparam int SETTLE_CLOCKS = 8 - 3;
  localparam int BIT_CLOCKS = 8;
  localparam int HANDOVER_CLOCKS = 2;

  typedef enum logic [2:0] {
    WAIT_RDY,
    SETTLE,
    SEARCH,
    HANDOVER,
    ACTIVE
  } state_t;

  state_t      state;
  logic [2:0]  count;
  logic [2:0]  bit_index;
  logic [1:0]  rdy_sync;
  logic [1:0]  c1_sync;
  logic [1:0]  c2_sync;
  logic        cal_q;
  logic        act_q;
  logic        last_clock;

  // Synchronise the analog inputs
  // Reset release needs no synchroniser of its own, because on the first edge
  // after it only the first synchroniser stages can change.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      rdy_sync <= 2'b00;
      c1_sync  <= 2'b00;
      c2_sync  <= 2'b00;
    end else begin
      rdy_sync <= {rdy_sync[0], rdy};
      c1_sync  <= {c1_sync[0], c1};
      c2_sync  <= {c2_sync[0], c2};
    end
  end

  assign last_clock = (count == 3'(BIT_CLOCKS - 1));

  // Clear the sequence, the codes and the flags
  task automatic clear_sequence();
    state     <= WAIT_RDY;
    count     <= '0;
    bit_index <= '0;
    cal_q     <= 1'b0;
    act_q     <= 1'b0;
    t1        <= RESET_CODE;
    t2        <= RESET_CODE;
    done      <= 1'b0;
    sat       <= 1'b0;
  endtask

  // Sequence and SAR search
  // A high comparator output with the input shorted means that its threshold
  // lies above zero. The bit under test is then cleared, since a lower code
  // lowers the threshold.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      clear_sequence();
    end else if (!rdy_sync[1]) begin
      clear_sequence();
    end else begin
      case (state)
        WAIT_RDY: begin
          state <= SETTLE;
          count <= '0;
        end

        SETTLE: begin
          if (count == 3'(SETTLE_CLOCKS - 1)) begin
            state     <= SEARCH;
            count     <= '0;
            bit_index <= 3'd4;
            cal_q     <= 1'b1;
            t1        <= RESET_CODE;
            t2        <= RESET_CODE;
          end else begin
            count <= count + 1'b1;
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
              cal_q <= 1'b0;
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
            act_q <= 1'b1;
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

  // Drop CAL and ACT as soon as RDY falls, without waiting for the synchroniser,
  // so that a field loss can never leave a switch enabled.
  assign cal = cal_q & rdy;
  assign act = act_q & rdy;

endmodule
