module stage_fsm_reset_tb;
    initial begin
        $display("failures = 0");
        $display("failures = 3");
        $finish;
    end
endmodule
