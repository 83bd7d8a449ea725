* eight-phase lo generator into the variant's switch gates, 50 ohm clock sources, vb_lo from the bench
* odd phases drive 10 unit switches (2 um cg and 4 um cs each), even phases 7
.include "../spice/wakiq_hr_logen.spice"

.subckt hrgates clk_src_p clk_src_n vb_lo vddlo lo_0 lo_45 lo_90 lo_135 lo_180 lo_225 lo_270 lo_315
rclkp clk_src_p clk4x_p 50
rclkn clk_src_n clk4x_n 50
xlogen clk4x_p clk4x_n vb_lo lo_0 lo_45 lo_90 lo_135 lo_180 lo_225 lo_270 lo_315 vddlo 0 wakiq_hr_logen

* switch drains at the if side, sources at the transconductor drains
vdrain drain 0 0.9
vsource source 0 0.5
xcg0 drain lo_0 source 0 sg13_lv_nmos w=14u l=0.13u ng=7 as=2.96p ad=2.96p ps=18.96u pd=18.96u
xcs0 drain lo_0 source 0 sg13_lv_nmos w=28u l=0.13u ng=7 as=5.92p ad=5.92p ps=34.96u pd=34.96u
xcg1 drain lo_45 source 0 sg13_lv_nmos w=20u l=0.13u ng=10 as=4.1p ad=4.1p ps=26.1u pd=26.1u
xcs1 drain lo_45 source 0 sg13_lv_nmos w=40u l=0.13u ng=10 as=8.2p ad=8.2p ps=48.1u pd=48.1u
xcg2 drain lo_90 source 0 sg13_lv_nmos w=14u l=0.13u ng=7 as=2.96p ad=2.96p ps=18.96u pd=18.96u
xcs2 drain lo_90 source 0 sg13_lv_nmos w=28u l=0.13u ng=7 as=5.92p ad=5.92p ps=34.96u pd=34.96u
xcg3 drain lo_135 source 0 sg13_lv_nmos w=20u l=0.13u ng=10 as=4.1p ad=4.1p ps=26.1u pd=26.1u
xcs3 drain lo_135 source 0 sg13_lv_nmos w=40u l=0.13u ng=10 as=8.2p ad=8.2p ps=48.1u pd=48.1u
xcg4 drain lo_180 source 0 sg13_lv_nmos w=14u l=0.13u ng=7 as=2.96p ad=2.96p ps=18.96u pd=18.96u
xcs4 drain lo_180 source 0 sg13_lv_nmos w=28u l=0.13u ng=7 as=5.92p ad=5.92p ps=34.96u pd=34.96u
xcg5 drain lo_225 source 0 sg13_lv_nmos w=20u l=0.13u ng=10 as=4.1p ad=4.1p ps=26.1u pd=26.1u
xcs5 drain lo_225 source 0 sg13_lv_nmos w=40u l=0.13u ng=10 as=8.2p ad=8.2p ps=48.1u pd=48.1u
xcg6 drain lo_270 source 0 sg13_lv_nmos w=14u l=0.13u ng=7 as=2.96p ad=2.96p ps=18.96u pd=18.96u
xcs6 drain lo_270 source 0 sg13_lv_nmos w=28u l=0.13u ng=7 as=5.92p ad=5.92p ps=34.96u pd=34.96u
xcg7 drain lo_315 source 0 sg13_lv_nmos w=20u l=0.13u ng=10 as=4.1p ad=4.1p ps=26.1u pd=26.1u
xcs7 drain lo_315 source 0 sg13_lv_nmos w=40u l=0.13u ng=10 as=8.2p ad=8.2p ps=48.1u pd=48.1u
.ends hrgates
