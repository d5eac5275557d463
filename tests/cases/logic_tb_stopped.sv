module stage_fsm_reset_tb;
    initial begin
        $display("stage_fsm_reset_tb: time limit reached");
        $fatal(1);
    end
endmodule
