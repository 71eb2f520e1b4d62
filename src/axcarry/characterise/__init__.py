"""The characteriser: ngspice benches on extracted cells, and the Liberty and Verilog made from them."""
