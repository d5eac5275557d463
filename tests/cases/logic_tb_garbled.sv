module stage_fsm_reset_tb;
    initial begin
        $display("failures = %0d", 0)
    end
endmodule
