// ============================================================================
// logic_broken.sv  a bench that does not compile, for the logic script
// ============================================================================

module logic_broken;
    initial begin
        undeclared = 1'b1
    end
endmodule
