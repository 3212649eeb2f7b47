"""zeroripple: MOS current-mode logic slices for IHP SG13G2.

One flow: spec -> sizing -> layout + hand CDL -> DRC/LVS -> extraction -> benches ->
tables/Liberty/LEF/Verilog. Each stage is a module of this package.
"""
