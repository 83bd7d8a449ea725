wakiq divider start-up from equal latch outputs
.include "../spice/wakiq_logen.spice"

.param vdd=1.2
.param fclk=4.8g
.param tclk={1/fclk}
.param tedge=30p
.param tstop=8n
.param vblo=0.62

* two copies of the LO generator, one for each equal state
vddlo vddlo 0 {vdd}
vbias vb_src 0 {vblo}
vclkp clk_src_p 0 pulse(0 {vdd} 0 {tedge} {tedge} {tclk/2-tedge} {tclk})
vclkn clk_src_n 0 pulse({vdd} 0 0 {tedge} {tedge} {tclk/2-tedge} {tclk})
vdrain drain 0 0.9
vsource source 0 0.5

.subckt startcase clk_src_p clk_src_n vb_src lo_ip vddlo drain source
rbias vb_src vb_lo 1k
cbias vb_lo 0 10p
rclkp clk_src_p clk2x_p 50
rclkn clk_src_n clk2x_n 50
xlogen clk2x_p clk2x_n vb_lo lo_ip lo_qp lo_in lo_qn vddlo 0 wakiq_logen
xcg_ip drain lo_ip source 0 sg13_lv_nmos w=16u l=0.13u ng=8 as=0.856p ad=0.856p ps=20.56u pd=20.56u
xcs_ip drain lo_ip source 0 sg13_lv_nmos w=64u l=0.13u ng=16 as=3.44p ad=3.44p ps=79.72u pd=79.72u
xcg_qp drain lo_qp source 0 sg13_lv_nmos w=16u l=0.13u ng=8 as=0.856p ad=0.856p ps=20.56u pd=20.56u
xcs_qp drain lo_qp source 0 sg13_lv_nmos w=64u l=0.13u ng=16 as=3.44p ad=3.44p ps=79.72u pd=79.72u
xcg_in drain lo_in source 0 sg13_lv_nmos w=16u l=0.13u ng=8 as=0.856p ad=0.856p ps=20.56u pd=20.56u
xcs_in drain lo_in source 0 sg13_lv_nmos w=64u l=0.13u ng=16 as=3.44p ad=3.44p ps=79.72u pd=79.72u
xcg_qn drain lo_qn source 0 sg13_lv_nmos w=16u l=0.13u ng=8 as=0.856p ad=0.856p ps=20.56u pd=20.56u
xcs_qn drain lo_qn source 0 sg13_lv_nmos w=64u l=0.13u ng=16 as=3.44p ad=3.44p ps=79.72u pd=79.72u
.ends startcase

xhigh clk_src_p clk_src_n vb_src lo_ip_high vddlo drain source startcase
xlow clk_src_p clk_src_n vb_src lo_ip_low vddlo drain source startcase

* xhigh starts with I = IB = 1 and Q = QB = 0, xlow the other way round
.ic v(xhigh.xlogen.i)={vdd} v(xhigh.xlogen.ib)={vdd} v(xhigh.xlogen.q)=0 v(xhigh.xlogen.qb)=0
.ic v(xlow.xlogen.i)=0 v(xlow.xlogen.ib)=0 v(xlow.xlogen.q)={vdd} v(xlow.xlogen.qb)={vdd}

.tran 1p {tstop} 0 2p

* time of the third LO_IP pulse, or the run length where fewer than three pulses come
* the pulses are counted first, so no measure can fail and leave an old value behind
.control
run
let runlength = time[length(time)-1]
let divstart_ns = 0
foreach case high low
  let wave = v(lo_ip_$case)
  let swing = vecmax(wave) - vecmin(wave)
  let middle = (vecmax(wave) + vecmin(wave))/2
  let above = wave gt middle
  let count = length(above)
  let rises = mean((above[1,count-1] - above[0,count-2]) gt 0.5)*(count-1)
  let start = runlength
  if swing > 0.3
    if rises >= 3
      meas tran third when wave=$&middle rise=3
      let start = third
    end
  end
  echo "divstart_$case = $&start"
  if start > divstart_ns/1e9
    let divstart_ns = start*1e9
  end
end
print divstart_ns
.endc
.end
