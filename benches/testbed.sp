* pharam testbed
.subckt pharam_testbed sclk sce swe spd sa0 sa1 sa2 sa3
+ sd0 sd1 sd2 sd3 sd4 sd5 sd6 sd7 sd8 sd9 sd10 sd11 sd12 sd13 sd14 sd15
+ clk q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vbench vdd vdda vss

* input drivers
Xdrv_clk clk sclk vbench vss sg13g2_buf_2
Xdrv_ce ce sce vbench vss sg13g2_buf_2
Xdrv_we we swe vbench vss sg13g2_buf_2
Xdrv_pd pd spd vbench vss sg13g2_buf_2
Xdrv_a0 a0 sa0 vbench vss sg13g2_buf_2
Xdrv_a1 a1 sa1 vbench vss sg13g2_buf_2
Xdrv_a2 a2 sa2 vbench vss sg13g2_buf_2
Xdrv_a3 a3 sa3 vbench vss sg13g2_buf_2
Xdrv_d0 d0 sd0 vbench vss sg13g2_buf_2
Xdrv_d1 d1 sd1 vbench vss sg13g2_buf_2
Xdrv_d2 d2 sd2 vbench vss sg13g2_buf_2
Xdrv_d3 d3 sd3 vbench vss sg13g2_buf_2
Xdrv_d4 d4 sd4 vbench vss sg13g2_buf_2
Xdrv_d5 d5 sd5 vbench vss sg13g2_buf_2
Xdrv_d6 d6 sd6 vbench vss sg13g2_buf_2
Xdrv_d7 d7 sd7 vbench vss sg13g2_buf_2
Xdrv_d8 d8 sd8 vbench vss sg13g2_buf_2
Xdrv_d9 d9 sd9 vbench vss sg13g2_buf_2
Xdrv_d10 d10 sd10 vbench vss sg13g2_buf_2
Xdrv_d11 d11 sd11 vbench vss sg13g2_buf_2
Xdrv_d12 d12 sd12 vbench vss sg13g2_buf_2
Xdrv_d13 d13 sd13 vbench vss sg13g2_buf_2
Xdrv_d14 d14 sd14 vbench vss sg13g2_buf_2
Xdrv_d15 d15 sd15 vbench vss sg13g2_buf_2

* macro
Xmacro clk ce we pd a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd vdda vss pharam

* output loads
* A kit gate with the D-pin capacitance of sg13g2_dfrbpq_1 stands in for the flip-flop,
* which would cost 32 transistors a bit in every whole-macro run.
Cq0 q0 vss 10f
Xload0 qload0 q0 vbench vss sg13g2_dlygate4sd3_1
Cq1 q1 vss 10f
Xload1 qload1 q1 vbench vss sg13g2_dlygate4sd3_1
Cq2 q2 vss 10f
Xload2 qload2 q2 vbench vss sg13g2_dlygate4sd3_1
Cq3 q3 vss 10f
Xload3 qload3 q3 vbench vss sg13g2_dlygate4sd3_1
Cq4 q4 vss 10f
Xload4 qload4 q4 vbench vss sg13g2_dlygate4sd3_1
Cq5 q5 vss 10f
Xload5 qload5 q5 vbench vss sg13g2_dlygate4sd3_1
Cq6 q6 vss 10f
Xload6 qload6 q6 vbench vss sg13g2_dlygate4sd3_1
Cq7 q7 vss 10f
Xload7 qload7 q7 vbench vss sg13g2_dlygate4sd3_1
Cq8 q8 vss 10f
Xload8 qload8 q8 vbench vss sg13g2_dlygate4sd3_1
Cq9 q9 vss 10f
Xload9 qload9 q9 vbench vss sg13g2_dlygate4sd3_1
Cq10 q10 vss 10f
Xload10 qload10 q10 vbench vss sg13g2_dlygate4sd3_1
Cq11 q11 vss 10f
Xload11 qload11 q11 vbench vss sg13g2_dlygate4sd3_1
Cq12 q12 vss 10f
Xload12 qload12 q12 vbench vss sg13g2_dlygate4sd3_1
Cq13 q13 vss 10f
Xload13 qload13 q13 vbench vss sg13g2_dlygate4sd3_1
Cq14 q14 vss 10f
Xload14 qload14 q14 vbench vss sg13g2_dlygate4sd3_1
Cq15 q15 vss 10f
Xload15 qload15 q15 vbench vss sg13g2_dlygate4sd3_1
.ends pharam_testbed

* straight to gmin stepping
* Plain Newton never finds the whole macro's operating point, so every deck that includes
* this testbed skips that attempt.
.option noopiter
