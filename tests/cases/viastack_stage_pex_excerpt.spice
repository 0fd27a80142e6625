* EXCERPT of extraction output, kept as a fixed input for the via-stack insertion (tests/test_viastack.py
* test_insert_into_the_extracted_netlist: the exact instance and net names it asserts). Origin: the netlist that
* lumnet/pex.py `extract` (kpex 2.5D CC, our lines re-inserted) wrote for the stage layout at commit 6bb1099, in the
* layout sign-off `python -m lumnet signoff stage` (signoff.layout_signoff -> build/stage/pex/stage.pex.spice),
* before the via stacks were inserted. Kept: its .subckt line, all 14 kit devices, 3 of its 37 capacitors (Cf1,
* Cf2, Cf3) and its 9 line cards, unchanged. tests/cases/viastack_stage.spice and viastack_stage_side.json are the
* schematic netlist and the layout sidecar of that commit. The test that simulates an extracted stage extracts a
* fresh one instead (tests/test_viastack.py, fixture fresh_extraction).
.subckt stage in out vcc vbo gnd
X_1 pex_11 vcc gnd rppd w=5e-07 l=8e-06 b=0
X_2 Tsh_b pex_20 gnd rppd w=1e-06 l=7.5e-06 b=0
X_3 pex_20 vcc gnd rppd w=1e-06 l=2.15e-06 b=0
X_4 pex_19 pex_20 gnd rppd w=1e-06 l=3.8e-05 b=0
X_5 pex_20 pex_19 gnd gnd npn13G2 Nx=1
X_6 gnd pex_11 gnd rppd w=5e-07 l=6e-05 b=0
X_7 vcc gnd cap_cmim w=2e-05 l=2e-05
X_8 Ts1_b Ts2_a cap_cmim w=5.5e-06 l=5.5e-06
X_9 Tsh_b gnd cap_cmim w=1e-05 l=1e-05
X_10 in Tser_b cap_cmim w=2.33e-05 l=2.33e-05
X_11 pex_11 gnd cap_cmim w=1.2e-05 l=1.2e-05
X_12 vbo gnd cap_cmim w=1.2e-05 l=1.2e-05
X_13 Tla_a pex_11 pex_10 gnd npn13G2 Nx=4
X_14 pex_10 Tser_a Te_a gnd npn13G2 Nx=5
Cf1 Te_a Tser_a 2.21702e-15
Cf2 Te_a gnd 3.29999e-15
Cf3 Te_a pex_10 2.6817e-15
XTe Te_a gnd gnd cpw_w10 l=63.5u
XTser Tser_a Tser_b gnd cpw_w6 l=11u
XTsh Tser_b Tsh_b gnd cpw_w6 l=111.5u
XTla Tla_a Tl1_a gnd cpw_w6 l=75u
XTs1 Tl1_a Ts1_b gnd cpw_w6 l=14u
XTs2 Ts2_a Tl2_a gnd cpw_w6 l=14u
XTlb Tl2_a out gnd cpw_w6 l=5.5u
XTl1 Tl1_a vcc gnd cpw_w6 l=84.5u
XTl2 Tl2_a vbo gnd cpw_w6 l=169.5u
.ends stage
