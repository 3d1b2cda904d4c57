// ============================================================================
// logic_fatal.sv  a bench that stops with $fatal, for the logic script
// ============================================================================

`timescale 1ns / 1ps

module logic_fatal;
    initial begin
        $display("failures = 0");
        $fatal(1, "logic_fatal: stopped on purpose");
    end
endmodule
