module tune_sar (
    input  logic [8:0] in,
    output logic [9:0] out
);

  localparam int unsigned SettleCycles = 32;
  localparam int unsigned Attempts = 4;

  // ngspice's vlnggen reorders named ports, so the pins are packed into one
  // vector each way, and d_cosim lists their nodes MSB first
  logic clk, rst_n, mode, ovr, cmp;
  logic [3:0] ovr_code;
  assign {cmp, ovr_code, ovr, mode, rst_n, clk} = in;

  typedef enum logic [1:0] {
    Settle,
    Search,
    Confirm,
    Finished
  } state_t;

  state_t state;
  logic [4:0] count;
  logic [1:0] bit_index;
  logic [1:0] phase;
  logic [3:0] result;
  logic [1:0] attempt;
  logic failed;

  // mode and ovr synchronisers
  logic [1:0] mode_sync, ovr_sync;
  logic mode_seen;
  logic [2:0] armed;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      mode_sync <= '0;
      ovr_sync  <= '0;
      mode_seen <= 1'b0;
      armed     <= '0;
    end else begin
      mode_sync <= {mode_sync[0], mode};
      ovr_sync  <= {ovr_sync[0], ovr};
      mode_seen <= mode_sync[1];
      armed     <= {armed[1:0], 1'b1};
    end
  end

  // the synchronisers hold reset values for two cycles, so a mode change
  // counts only once they have filled
  logic restart;
  assign restart = armed[2] && (mode_sync[1] != mode_seen);

  logic [3:0] trial;
  assign trial = result | (4'b0001 << bit_index);

  logic last_trial;
  assign last_trial = (bit_index == 2'd0) && (phase == 2'd3);

  logic [3:0] decided;
  assign decided = cmp ? trial : result;

  logic last_attempt;
  assign last_attempt = (attempt == 2'(Attempts - 1));

  // sequencer
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state     <= Settle;
      count     <= '0;
      bit_index <= 2'd3;
      phase     <= '0;
      result    <= '0;
      attempt   <= '0;
      failed    <= 1'b0;
    end else if (restart || ovr_sync[1]) begin
      state     <= Settle;
      count     <= '0;
      bit_index <= 2'd3;
      phase     <= '0;
      result    <= '0;
      attempt   <= '0;
      failed    <= 1'b0;
    end else begin
      case (state)
        Settle: begin
          if (count == 5'(SettleCycles - 1)) begin
            state     <= Search;
            count     <= '0;
            bit_index <= 2'd3;
            phase     <= '0;
            result    <= '0;
          end else begin
            count <= count + 5'd1;
          end
        end

        Search: begin
          phase <= phase + 2'd1;
          if (phase == 2'd3) begin
            result    <= decided;
            bit_index <= bit_index - 2'd1;
          end
          if (last_trial) begin
            if (decided == 4'd0) begin
              state <= Confirm;
            end else if (decided != 4'd15) begin
              state <= Finished;
            end else if (last_attempt) begin
              state  <= Finished;
              failed <= 1'b1;
            end else begin
              state   <= Settle;
              attempt <= attempt + 2'd1;
            end
          end
        end

        // a result of 0 is legal only if the master still rises past the
        // threshold at code 0, so one more trial is run there
        Confirm: begin
          phase <= phase + 2'd1;
          if (phase == 2'd3) begin
            if (cmp) begin
              state <= Finished;
            end else if (last_attempt) begin
              state  <= Finished;
              failed <= 1'b1;
            end else begin
              state   <= Settle;
              attempt <= attempt + 2'd1;
            end
          end
        end

        default: ;
      endcase
    end
  end

  // outputs
  logic searching, trying;
  assign searching = (state == Search);
  assign trying = searching || (state == Confirm);

  logic [3:0] code;
  logic m_reset, m_int, m_cmp, hold, done, range;

  // master_rc takes m_reset and m_int on the falling edge, so the window
  // opens one cycle after m_int and the reset runs from the middle of the
  // strobe cycle to the middle of the next
  assign m_reset = !trying || (phase == 2'd0) || (phase == 2'd3);
  assign m_int   = trying && (phase == 2'd0);
  assign m_cmp   = trying && (phase == 2'd3);

  always_comb begin
    if (ovr_sync[1]) begin
      code  = ovr_code;
      hold  = 1'b0;
      done  = 1'b1;
      range = 1'b0;
    end else begin
      code  = searching ? trial : result;
      hold  = (state != Finished);
      done  = (state == Finished);
      range = (state == Finished) && failed;
    end
  end

  assign out = {range, done, hold, m_cmp, m_int, m_reset, code};

endmodule
