* Privane steered core alone through all 32 codes

.include benches/clock_inputs.inc
.include cells/cml_buf.sp
.include benches/sampler_load.inc

* schedule
* The same windows as the whole-circuit rotate bench: code 0 first, codes 1 to 31, then code 0 again.
.param first=2n code=1.4n overlap=400p rise=50p stop={first+32*code}
.csparam first={first} code={code} period={period}

* supplies
vpi vddpi 0 {vdd}
vbuf vddbuf 0 {vdd}

* bias master
* A bench current into a copy of the bias block's master and filter stands where that block does.
iref 0 master 100u
xmaster master master 0 0 sg13_hv_nmos w=50u l=2u ng=5 as=11p ad=11p ps=62.2u pd=62.2u
xfilter master nbias 0 rppd w=1u l=96u b=0
xhold_0 nbias 0 cap_cmim w=110u l=110u
xhold_1 nbias 0 cap_cmim w=110u l=110u
xhold_2 nbias 0 cap_cmim w=110u l=110u
xhold_3 nbias 0 cap_cmim w=110u l=110u

* test lines and bus
rgta 0 gta 1k
rgtb 0 gtb 1k
vtbus tbus 0 0.6

* gate drive
* Each gate swings 0 to vdd through 1 kohm with 50 ps edges where sel_drv stands, make before break,
* and its dummy gate gets the complement.
vga0 drive_ga0 0 pwl(0 {vdd} {first+1*code+overlap} {vdd} {first+1*code+overlap+rise} 0 {first+31*code} 0 {first+31*code+rise} {vdd})
rga0 drive_ga0 ga0 1k
vga_off0 drive_ga_off0 0 pwl(0 0 {first+1*code+overlap} 0 {first+1*code+overlap+rise} {vdd} {first+31*code} {vdd} {first+31*code+rise} 0)
rga_off0 drive_ga_off0 ga_off0 1k
vga1 drive_ga1 0 pwl(0 0 {first+1*code} 0 {first+1*code+rise} {vdd} {first+3*code+overlap} {vdd} {first+3*code+overlap+rise} 0)
rga1 drive_ga1 ga1 1k
vga_off1 drive_ga_off1 0 pwl(0 {vdd} {first+1*code} {vdd} {first+1*code+rise} 0 {first+3*code+overlap} 0 {first+3*code+overlap+rise} {vdd})
rga_off1 drive_ga_off1 ga_off1 1k
vga2 drive_ga2 0 pwl(0 0 {first+3*code} 0 {first+3*code+rise} {vdd} {first+5*code+overlap} {vdd} {first+5*code+overlap+rise} 0)
rga2 drive_ga2 ga2 1k
vga_off2 drive_ga_off2 0 pwl(0 {vdd} {first+3*code} {vdd} {first+3*code+rise} 0 {first+5*code+overlap} 0 {first+5*code+overlap+rise} {vdd})
rga_off2 drive_ga_off2 ga_off2 1k
vga3 drive_ga3 0 pwl(0 0 {first+5*code} 0 {first+5*code+rise} {vdd} {first+7*code+overlap} {vdd} {first+7*code+overlap+rise} 0)
rga3 drive_ga3 ga3 1k
vga_off3 drive_ga_off3 0 pwl(0 {vdd} {first+5*code} {vdd} {first+5*code+rise} 0 {first+7*code+overlap} 0 {first+7*code+overlap+rise} {vdd})
rga_off3 drive_ga_off3 ga_off3 1k
vga4 drive_ga4 0 pwl(0 0 {first+7*code} 0 {first+7*code+rise} {vdd} {first+9*code+overlap} {vdd} {first+9*code+overlap+rise} 0)
rga4 drive_ga4 ga4 1k
vga_off4 drive_ga_off4 0 pwl(0 {vdd} {first+7*code} {vdd} {first+7*code+rise} 0 {first+9*code+overlap} 0 {first+9*code+overlap+rise} {vdd})
rga_off4 drive_ga_off4 ga_off4 1k
vga5 drive_ga5 0 pwl(0 0 {first+9*code} 0 {first+9*code+rise} {vdd} {first+11*code+overlap} {vdd} {first+11*code+overlap+rise} 0)
rga5 drive_ga5 ga5 1k
vga_off5 drive_ga_off5 0 pwl(0 {vdd} {first+9*code} {vdd} {first+9*code+rise} 0 {first+11*code+overlap} 0 {first+11*code+overlap+rise} {vdd})
rga_off5 drive_ga_off5 ga_off5 1k
vga6 drive_ga6 0 pwl(0 0 {first+11*code} 0 {first+11*code+rise} {vdd} {first+13*code+overlap} {vdd} {first+13*code+overlap+rise} 0)
rga6 drive_ga6 ga6 1k
vga_off6 drive_ga_off6 0 pwl(0 {vdd} {first+11*code} {vdd} {first+11*code+rise} 0 {first+13*code+overlap} 0 {first+13*code+overlap+rise} {vdd})
rga_off6 drive_ga_off6 ga_off6 1k
vga7 drive_ga7 0 pwl(0 0 {first+13*code} 0 {first+13*code+rise} {vdd} {first+15*code+overlap} {vdd} {first+15*code+overlap+rise} 0)
rga7 drive_ga7 ga7 1k
vga_off7 drive_ga_off7 0 pwl(0 {vdd} {first+13*code} {vdd} {first+13*code+rise} 0 {first+15*code+overlap} 0 {first+15*code+overlap+rise} {vdd})
rga_off7 drive_ga_off7 ga_off7 1k
vga8 drive_ga8 0 pwl(0 0 {first+15*code} 0 {first+15*code+rise} {vdd} {first+17*code+overlap} {vdd} {first+17*code+overlap+rise} 0)
rga8 drive_ga8 ga8 1k
vga_off8 drive_ga_off8 0 pwl(0 {vdd} {first+15*code} {vdd} {first+15*code+rise} 0 {first+17*code+overlap} 0 {first+17*code+overlap+rise} {vdd})
rga_off8 drive_ga_off8 ga_off8 1k
vga9 drive_ga9 0 pwl(0 0 {first+17*code} 0 {first+17*code+rise} {vdd} {first+19*code+overlap} {vdd} {first+19*code+overlap+rise} 0)
rga9 drive_ga9 ga9 1k
vga_off9 drive_ga_off9 0 pwl(0 {vdd} {first+17*code} {vdd} {first+17*code+rise} 0 {first+19*code+overlap} 0 {first+19*code+overlap+rise} {vdd})
rga_off9 drive_ga_off9 ga_off9 1k
vga10 drive_ga10 0 pwl(0 0 {first+19*code} 0 {first+19*code+rise} {vdd} {first+21*code+overlap} {vdd} {first+21*code+overlap+rise} 0)
rga10 drive_ga10 ga10 1k
vga_off10 drive_ga_off10 0 pwl(0 {vdd} {first+19*code} {vdd} {first+19*code+rise} 0 {first+21*code+overlap} 0 {first+21*code+overlap+rise} {vdd})
rga_off10 drive_ga_off10 ga_off10 1k
vga11 drive_ga11 0 pwl(0 0 {first+21*code} 0 {first+21*code+rise} {vdd} {first+23*code+overlap} {vdd} {first+23*code+overlap+rise} 0)
rga11 drive_ga11 ga11 1k
vga_off11 drive_ga_off11 0 pwl(0 {vdd} {first+21*code} {vdd} {first+21*code+rise} 0 {first+23*code+overlap} 0 {first+23*code+overlap+rise} {vdd})
rga_off11 drive_ga_off11 ga_off11 1k
vga12 drive_ga12 0 pwl(0 0 {first+23*code} 0 {first+23*code+rise} {vdd} {first+25*code+overlap} {vdd} {first+25*code+overlap+rise} 0)
rga12 drive_ga12 ga12 1k
vga_off12 drive_ga_off12 0 pwl(0 {vdd} {first+23*code} {vdd} {first+23*code+rise} 0 {first+25*code+overlap} 0 {first+25*code+overlap+rise} {vdd})
rga_off12 drive_ga_off12 ga_off12 1k
vga13 drive_ga13 0 pwl(0 0 {first+25*code} 0 {first+25*code+rise} {vdd} {first+27*code+overlap} {vdd} {first+27*code+overlap+rise} 0)
rga13 drive_ga13 ga13 1k
vga_off13 drive_ga_off13 0 pwl(0 {vdd} {first+25*code} {vdd} {first+25*code+rise} 0 {first+27*code+overlap} 0 {first+27*code+overlap+rise} {vdd})
rga_off13 drive_ga_off13 ga_off13 1k
vga14 drive_ga14 0 pwl(0 0 {first+27*code} 0 {first+27*code+rise} {vdd} {first+29*code+overlap} {vdd} {first+29*code+overlap+rise} 0)
rga14 drive_ga14 ga14 1k
vga_off14 drive_ga_off14 0 pwl(0 {vdd} {first+27*code} {vdd} {first+27*code+rise} 0 {first+29*code+overlap} 0 {first+29*code+overlap+rise} {vdd})
rga_off14 drive_ga_off14 ga_off14 1k
vga15 drive_ga15 0 pwl(0 0 {first+29*code} 0 {first+29*code+rise} {vdd} {first+31*code+overlap} {vdd} {first+31*code+overlap+rise} 0)
rga15 drive_ga15 ga15 1k
vga_off15 drive_ga_off15 0 pwl(0 {vdd} {first+29*code} {vdd} {first+29*code+rise} 0 {first+31*code+overlap} 0 {first+31*code+overlap+rise} {vdd})
rga_off15 drive_ga_off15 ga_off15 1k
vgb0 drive_gb0 0 pwl(0 {vdd} {first+0*code+overlap} {vdd} {first+0*code+overlap+rise} 0 {first+30*code} 0 {first+30*code+rise} {vdd})
rgb0 drive_gb0 gb0 1k
vgb_off0 drive_gb_off0 0 pwl(0 0 {first+0*code+overlap} 0 {first+0*code+overlap+rise} {vdd} {first+30*code} {vdd} {first+30*code+rise} 0)
rgb_off0 drive_gb_off0 gb_off0 1k
vgb1 drive_gb1 0 pwl(0 0 {first+0*code} 0 {first+0*code+rise} {vdd} {first+2*code+overlap} {vdd} {first+2*code+overlap+rise} 0)
rgb1 drive_gb1 gb1 1k
vgb_off1 drive_gb_off1 0 pwl(0 {vdd} {first+0*code} {vdd} {first+0*code+rise} 0 {first+2*code+overlap} 0 {first+2*code+overlap+rise} {vdd})
rgb_off1 drive_gb_off1 gb_off1 1k
vgb2 drive_gb2 0 pwl(0 0 {first+2*code} 0 {first+2*code+rise} {vdd} {first+4*code+overlap} {vdd} {first+4*code+overlap+rise} 0)
rgb2 drive_gb2 gb2 1k
vgb_off2 drive_gb_off2 0 pwl(0 {vdd} {first+2*code} {vdd} {first+2*code+rise} 0 {first+4*code+overlap} 0 {first+4*code+overlap+rise} {vdd})
rgb_off2 drive_gb_off2 gb_off2 1k
vgb3 drive_gb3 0 pwl(0 0 {first+4*code} 0 {first+4*code+rise} {vdd} {first+6*code+overlap} {vdd} {first+6*code+overlap+rise} 0)
rgb3 drive_gb3 gb3 1k
vgb_off3 drive_gb_off3 0 pwl(0 {vdd} {first+4*code} {vdd} {first+4*code+rise} 0 {first+6*code+overlap} 0 {first+6*code+overlap+rise} {vdd})
rgb_off3 drive_gb_off3 gb_off3 1k
vgb4 drive_gb4 0 pwl(0 0 {first+6*code} 0 {first+6*code+rise} {vdd} {first+8*code+overlap} {vdd} {first+8*code+overlap+rise} 0)
rgb4 drive_gb4 gb4 1k
vgb_off4 drive_gb_off4 0 pwl(0 {vdd} {first+6*code} {vdd} {first+6*code+rise} 0 {first+8*code+overlap} 0 {first+8*code+overlap+rise} {vdd})
rgb_off4 drive_gb_off4 gb_off4 1k
vgb5 drive_gb5 0 pwl(0 0 {first+8*code} 0 {first+8*code+rise} {vdd} {first+10*code+overlap} {vdd} {first+10*code+overlap+rise} 0)
rgb5 drive_gb5 gb5 1k
vgb_off5 drive_gb_off5 0 pwl(0 {vdd} {first+8*code} {vdd} {first+8*code+rise} 0 {first+10*code+overlap} 0 {first+10*code+overlap+rise} {vdd})
rgb_off5 drive_gb_off5 gb_off5 1k
vgb6 drive_gb6 0 pwl(0 0 {first+10*code} 0 {first+10*code+rise} {vdd} {first+12*code+overlap} {vdd} {first+12*code+overlap+rise} 0)
rgb6 drive_gb6 gb6 1k
vgb_off6 drive_gb_off6 0 pwl(0 {vdd} {first+10*code} {vdd} {first+10*code+rise} 0 {first+12*code+overlap} 0 {first+12*code+overlap+rise} {vdd})
rgb_off6 drive_gb_off6 gb_off6 1k
vgb7 drive_gb7 0 pwl(0 0 {first+12*code} 0 {first+12*code+rise} {vdd} {first+14*code+overlap} {vdd} {first+14*code+overlap+rise} 0)
rgb7 drive_gb7 gb7 1k
vgb_off7 drive_gb_off7 0 pwl(0 {vdd} {first+12*code} {vdd} {first+12*code+rise} 0 {first+14*code+overlap} 0 {first+14*code+overlap+rise} {vdd})
rgb_off7 drive_gb_off7 gb_off7 1k
vgb8 drive_gb8 0 pwl(0 0 {first+14*code} 0 {first+14*code+rise} {vdd} {first+16*code+overlap} {vdd} {first+16*code+overlap+rise} 0)
rgb8 drive_gb8 gb8 1k
vgb_off8 drive_gb_off8 0 pwl(0 {vdd} {first+14*code} {vdd} {first+14*code+rise} 0 {first+16*code+overlap} 0 {first+16*code+overlap+rise} {vdd})
rgb_off8 drive_gb_off8 gb_off8 1k
vgb9 drive_gb9 0 pwl(0 0 {first+16*code} 0 {first+16*code+rise} {vdd} {first+18*code+overlap} {vdd} {first+18*code+overlap+rise} 0)
rgb9 drive_gb9 gb9 1k
vgb_off9 drive_gb_off9 0 pwl(0 {vdd} {first+16*code} {vdd} {first+16*code+rise} 0 {first+18*code+overlap} 0 {first+18*code+overlap+rise} {vdd})
rgb_off9 drive_gb_off9 gb_off9 1k
vgb10 drive_gb10 0 pwl(0 0 {first+18*code} 0 {first+18*code+rise} {vdd} {first+20*code+overlap} {vdd} {first+20*code+overlap+rise} 0)
rgb10 drive_gb10 gb10 1k
vgb_off10 drive_gb_off10 0 pwl(0 {vdd} {first+18*code} {vdd} {first+18*code+rise} 0 {first+20*code+overlap} 0 {first+20*code+overlap+rise} {vdd})
rgb_off10 drive_gb_off10 gb_off10 1k
vgb11 drive_gb11 0 pwl(0 0 {first+20*code} 0 {first+20*code+rise} {vdd} {first+22*code+overlap} {vdd} {first+22*code+overlap+rise} 0)
rgb11 drive_gb11 gb11 1k
vgb_off11 drive_gb_off11 0 pwl(0 {vdd} {first+20*code} {vdd} {first+20*code+rise} 0 {first+22*code+overlap} 0 {first+22*code+overlap+rise} {vdd})
rgb_off11 drive_gb_off11 gb_off11 1k
vgb12 drive_gb12 0 pwl(0 0 {first+22*code} 0 {first+22*code+rise} {vdd} {first+24*code+overlap} {vdd} {first+24*code+overlap+rise} 0)
rgb12 drive_gb12 gb12 1k
vgb_off12 drive_gb_off12 0 pwl(0 {vdd} {first+22*code} {vdd} {first+22*code+rise} 0 {first+24*code+overlap} 0 {first+24*code+overlap+rise} {vdd})
rgb_off12 drive_gb_off12 gb_off12 1k
vgb13 drive_gb13 0 pwl(0 0 {first+24*code} 0 {first+24*code+rise} {vdd} {first+26*code+overlap} {vdd} {first+26*code+overlap+rise} 0)
rgb13 drive_gb13 gb13 1k
vgb_off13 drive_gb_off13 0 pwl(0 {vdd} {first+24*code} {vdd} {first+24*code+rise} 0 {first+26*code+overlap} 0 {first+26*code+overlap+rise} {vdd})
rgb_off13 drive_gb_off13 gb_off13 1k
vgb14 drive_gb14 0 pwl(0 0 {first+26*code} 0 {first+26*code+rise} {vdd} {first+28*code+overlap} {vdd} {first+28*code+overlap+rise} 0)
rgb14 drive_gb14 gb14 1k
vgb_off14 drive_gb_off14 0 pwl(0 {vdd} {first+26*code} {vdd} {first+26*code+rise} 0 {first+28*code+overlap} 0 {first+28*code+overlap+rise} {vdd})
rgb_off14 drive_gb_off14 gb_off14 1k
vgb15 drive_gb15 0 pwl(0 0 {first+28*code} 0 {first+28*code+rise} {vdd} {first+30*code+overlap} {vdd} {first+30*code+overlap+rise} 0)
rgb15 drive_gb15 gb15 1k
vgb_off15 drive_gb_off15 0 pwl(0 {vdd} {first+28*code} {vdd} {first+28*code+rise} 0 {first+30*code+overlap} 0 {first+30*code+overlap+rise} {vdd})
rgb_off15 drive_gb_off15 gb_off15 1k

* device under test
xcore ph_p0 ph_p1 ph_p2 ph_p3 ph_p4 ph_p5 ph_p6 ph_p7 ph_n0 ph_n1 ph_n2 ph_n3 ph_n4 ph_n5 ph_n6 ph_n7
+ ga0 ga1 ga2 ga3 ga4 ga5 ga6 ga7 ga8 ga9 ga10 ga11 ga12 ga13 ga14 ga15
+ gb0 gb1 gb2 gb3 gb4 gb5 gb6 gb7 gb8 gb9 gb10 gb11 gb12 gb13 gb14 gb15
+ ga_off0 ga_off1 ga_off2 ga_off3 ga_off4 ga_off5 ga_off6 ga_off7 ga_off8 ga_off9 ga_off10 ga_off11 ga_off12 ga_off13 ga_off14 ga_off15
+ gb_off0 gb_off1 gb_off2 gb_off3 gb_off4 gb_off5 gb_off6 gb_off7 gb_off8 gb_off9 gb_off10 gb_off11 gb_off12 gb_off13 gb_off14 gb_off15
+ gta gtb pi_p pi_n nbias tbus vddpi 0 pi_core

* buffer input pair as the load
* The buffer runs in mission mode on the same nbias, and drives the sampler as in the whole circuit.
xbuf pi_p pi_n vddpi 0 out_p out_n nbias tbus vddbuf 0 cml_buf
cw_pi_p pi_p 0 20f
cw_pi_n pi_n 0 20f

* buffer input wiring
* The buffer's schematic carries no wire. Its extraction gives 18.2 fF on in_p and 19.2 fF on in_n.
cw_buf_in_p pi_p 0 18f
cw_buf_in_n pi_n 0 19f

* operating point hint
.nodeset v(nbias)=0.9 v(pi_p)={vdd-0.23} v(pi_n)={vdd-0.23} v(xcore.tail_a)={vdd-1.15} v(xcore.tail_b)={vdd-1.15}

.save v(xphase0.src_p) v(xphase0.src_n) v(pi_p) v(pi_n)

.option klu
.tran 1p {stop} 0 5p

.control
run
echo "first $&first code $&code period $&period" > schedule.txt
set wr_singlescale
set wr_vecnames
wrdata core.dat v(xphase0.src_p) v(xphase0.src_n) v(pi_p) v(pi_n)
.endc

.end
