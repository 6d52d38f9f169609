"""Writers of the library's abstract views (LEF, Verilog) from the layout and the Liberty."""
