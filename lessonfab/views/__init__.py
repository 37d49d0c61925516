"""Views a flow reads: Liberty, LEF, Verilog."""
