* Calibration comparator
.subckt comparator x cal calb pre preb stb out ib vr1 vdd vss

* mirror the bias current while cal is high
xmib pg pg vr1 vr1 sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 5 uA diode, L=4 keeps the copies close to it
xsib ib calb pg vr1 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoffib ib calb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the bias sink's drain with cal low
xoffpg pg cal vr1 vr1 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ parks every copy with cal low

* mirror the bias into an nmos reference for the sinks below
xsrcr nref pg vr1 vr1 sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmnref nref nref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2.1 l=4 ad=0.609 as=0.609 pd=4.78 ps=4.78

* make vcm from one long nmos diode and buffer it with a push-pull follower
* The long diode sits near its zero-TC point, so vcm stays near 1.5 V at every corner.
xsrcv ntop pg vr1 vr1 sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmnr ntop ntop vm vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmvm vm vm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ vm near 1.5 V
xmpr nbot nbot vm vm sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsnkv nbot nref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 1 uA, small so the diode keeps most of its current
xmnf vr1 ntop vcm vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2x xmnr, 10 uA quiescent
xmpf vss nbot vcm vcm sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32 $ 10x xmpr
xoffnt ntop calb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoffvcm vcm calb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bias the low clamp
xsrcn gcn pg vr1 vr1 sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmcnr gcn gcn clo vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1/20 replica of xmcn
xmclo clo clo vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.2 l=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ low clamp level near 1.05 V
xoffgcn gcn calb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcgn vss gcn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=15 nf=2 ad=11.6 as=11.6 pd=81.16 ps=81.16 $ 1.8 pF, holds gcn while x steps into the clamp

* bias the high clamp
* The replica hangs from a long nmos diode, so the high level tracks vcm and not the pmos threshold.
xsrcp chi pg vr1 vr1 sky130_fd_pr__pfet_g5v0d10v5 w=16 l=4 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ 10 uA, 5 uA of it for the diode
xmchi chi chi vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=3.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ high clamp level near 1.95 V
xmcpr gcp gcp chi vr1 sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1/20 replica of xmcp
xsnkp gcp nref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2.1 l=4 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ 5 uA through xmcpr
xoffgcp gcp cal vr1 vr1 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcgp vr1 gcp vr1 vr1 sky130_fd_pr__pfet_g5v0d10v5 w=40 l=15 nf=2 ad=11.6 as=11.6 pd=81.16 ps=81.16 $ 1.8 pF, holds gcp while x steps into the clamp

* clamp x into 1.0 .. 2.0 V
xmcn vr1 gcn x vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 nf=8 ad=11.6 as=11.6 pd=84.64 ps=84.64 $ 100 uA at the low clamp level
xmcp vss gcp x vr1 sky130_fd_pr__pfet_g5v0d10v5 w=160 l=1 nf=16 ad=46.4 as=46.4 pd=329.28 ps=329.28 $ 100 uA at the high clamp level, n-well at vr1 for a steep turn-off

* sense and preset x
xsense x cal xs vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffxs xs calb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpre x pre vcm vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 50 uA with a small drop
xpredum x preb x vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half-size dummy takes back the injected charge

* amplify x against vcm
xsrct tail pg vr1 vr1 sky130_fd_pr__pfet_g5v0d10v5 w=32 l=4 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32 $ 20 uA tail
xofftail tail calb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the tail and its well with cal low
xinp pa xs tail tail sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ thick-oxide input pair, L=1 for offset
xinm pb vcm tail tail sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xlda pa pa vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xldb pb pb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfba pa pb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cross-coupled half load raises the gain
xfbb pb pa vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* shift the strobe up to vr1
* The latch runs on vr1 with thick-oxide devices, so no switching kick can overstress a 1.8 V gate.
xstin stbi stb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstip stbi stb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xstset slb stb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstrst sl stbi vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstlp slb sl vr1 vr1 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, L=4
xstlbp sl slb vr1 vr1 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstb1n slx sl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstb1p slx sl vr1 vr1 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstb2n stbh slx vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstb2p stbh slx vr1 vr1 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* decide in a strongarm latch on vr1
xltail lt stbh vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlina di pa lt vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlinb dib pb lt vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlna latp latm di vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlnb latm latp dib vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlpa latp latm vr1 vr1 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlpb latm latp vr1 vr1 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrsa latp stbh vr1 vr1 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrsb latm stbh vr1 vr1 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrsc di stbh vr1 vr1 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrsd dib stbh vr1 vr1 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* drive out on vdd, with a matching dummy on the other side
xoutn out latm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoutp out latm vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdumn outx latp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdump outx latp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* model the n-wells that sit on signal nodes
* Each well area is folded into an equivalent perimeter (area=1e-12), because the
* kit diode's series resistance scales as 1/area and at the drawn area is nearly zero.
xnwvm vss vm sky130_fd_pr__model__parasitic__diode_ps2dn area=1e-12 perim=29 $ xmpr, 33 um2, 23 um
xnwvcm vss vcm sky130_fd_pr__model__parasitic__diode_ps2dn area=1e-12 perim=58 $ xmpf, 104 um2, 42 um
xnwtail vss tail sky130_fd_pr__model__parasitic__diode_ps2dn area=1e-12 perim=52 $ xinp and xinm in one well, 88 um2, 38 um

* add the estimated wire loads
cw_x x vss 10f
cw_xs xs vss 5f
cw_vcm vcm vss 10f
cw_pg pg vss 5f
cw_tail tail vss 3f
cw_pa pa vss 3f
cw_pb pb vss 3f
cw_stbh stbh vss 5f
cw_latp latp vss 2f
cw_latm latm vss 2f
cw_out out vss 5f
.ends comparator
