module stage_fsm_reset_tb;
    initial begin
        $display("checks 0");
        $finish;
    end
endmodule
