# roamod Verilog-A model and its bench
