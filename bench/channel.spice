* channel: differential board trace, RLGC ladder
* Written by python3 -m rx.channel --write bench/channel.spice; edit rx/channel.py, not this file.
*
* Each line: 20 cm, 56 sections, 50 ohm over ground, 200 fF pad at each end.
* Per unit length:
*   L = 330 nH/m external, C = 132 pF/m at 1 GHz (Z0 50.0 ohm, delay 1.32 ns)
*   R = 20 ohm/m + 0.0497351 ohm/m/sqrt(Hz) x sqrt(f) (1 + j)
*   G = 2 pi f C tan d, tan d = 0.02
*   loss 14 dB at 500 MHz between 50 ohm ports (100 ohm differential)
* The series loss is far above that of a plain FR4 stripline of this length. The 14 dB of a
* longer trace is put into 20 cm so that the ladder stays short; the dielectric keeps FR4's tan d.
* Skin cells (parallel R-L) at 4, 30, 200, 1400, 10000, 70000 MHz.
* Dielectric branches (series R-C) at 25, 200, 1600, 13000 MHz.

.subckt channel inp inn outp outn
* LINE P
Cpadp1 inp 0 2e-13
Xph0 inp channel_shunt_half
Xps1 inp p1 channel_series
Xpy1 p1 channel_shunt
Xps2 p1 p2 channel_series
Xpy2 p2 channel_shunt
Xps3 p2 p3 channel_series
Xpy3 p3 channel_shunt
Xps4 p3 p4 channel_series
Xpy4 p4 channel_shunt
Xps5 p4 p5 channel_series
Xpy5 p5 channel_shunt
Xps6 p5 p6 channel_series
Xpy6 p6 channel_shunt
Xps7 p6 p7 channel_series
Xpy7 p7 channel_shunt
Xps8 p7 p8 channel_series
Xpy8 p8 channel_shunt
Xps9 p8 p9 channel_series
Xpy9 p9 channel_shunt
Xps10 p9 p10 channel_series
Xpy10 p10 channel_shunt
Xps11 p10 p11 channel_series
Xpy11 p11 channel_shunt
Xps12 p11 p12 channel_series
Xpy12 p12 channel_shunt
Xps13 p12 p13 channel_series
Xpy13 p13 channel_shunt
Xps14 p13 p14 channel_series
Xpy14 p14 channel_shunt
Xps15 p14 p15 channel_series
Xpy15 p15 channel_shunt
Xps16 p15 p16 channel_series
Xpy16 p16 channel_shunt
Xps17 p16 p17 channel_series
Xpy17 p17 channel_shunt
Xps18 p17 p18 channel_series
Xpy18 p18 channel_shunt
Xps19 p18 p19 channel_series
Xpy19 p19 channel_shunt
Xps20 p19 p20 channel_series
Xpy20 p20 channel_shunt
Xps21 p20 p21 channel_series
Xpy21 p21 channel_shunt
Xps22 p21 p22 channel_series
Xpy22 p22 channel_shunt
Xps23 p22 p23 channel_series
Xpy23 p23 channel_shunt
Xps24 p23 p24 channel_series
Xpy24 p24 channel_shunt
Xps25 p24 p25 channel_series
Xpy25 p25 channel_shunt
Xps26 p25 p26 channel_series
Xpy26 p26 channel_shunt
Xps27 p26 p27 channel_series
Xpy27 p27 channel_shunt
Xps28 p27 p28 channel_series
Xpy28 p28 channel_shunt
Xps29 p28 p29 channel_series
Xpy29 p29 channel_shunt
Xps30 p29 p30 channel_series
Xpy30 p30 channel_shunt
Xps31 p30 p31 channel_series
Xpy31 p31 channel_shunt
Xps32 p31 p32 channel_series
Xpy32 p32 channel_shunt
Xps33 p32 p33 channel_series
Xpy33 p33 channel_shunt
Xps34 p33 p34 channel_series
Xpy34 p34 channel_shunt
Xps35 p34 p35 channel_series
Xpy35 p35 channel_shunt
Xps36 p35 p36 channel_series
Xpy36 p36 channel_shunt
Xps37 p36 p37 channel_series
Xpy37 p37 channel_shunt
Xps38 p37 p38 channel_series
Xpy38 p38 channel_shunt
Xps39 p38 p39 channel_series
Xpy39 p39 channel_shunt
Xps40 p39 p40 channel_series
Xpy40 p40 channel_shunt
Xps41 p40 p41 channel_series
Xpy41 p41 channel_shunt
Xps42 p41 p42 channel_series
Xpy42 p42 channel_shunt
Xps43 p42 p43 channel_series
Xpy43 p43 channel_shunt
Xps44 p43 p44 channel_series
Xpy44 p44 channel_shunt
Xps45 p44 p45 channel_series
Xpy45 p45 channel_shunt
Xps46 p45 p46 channel_series
Xpy46 p46 channel_shunt
Xps47 p46 p47 channel_series
Xpy47 p47 channel_shunt
Xps48 p47 p48 channel_series
Xpy48 p48 channel_shunt
Xps49 p48 p49 channel_series
Xpy49 p49 channel_shunt
Xps50 p49 p50 channel_series
Xpy50 p50 channel_shunt
Xps51 p50 p51 channel_series
Xpy51 p51 channel_shunt
Xps52 p51 p52 channel_series
Xpy52 p52 channel_shunt
Xps53 p52 p53 channel_series
Xpy53 p53 channel_shunt
Xps54 p53 p54 channel_series
Xpy54 p54 channel_shunt
Xps55 p54 p55 channel_series
Xpy55 p55 channel_shunt
Xps56 p55 outp channel_series
Xph1 outp channel_shunt_half
Cpadp2 outp 0 2e-13
* LINE N
Cpadn1 inn 0 2e-13
Xnh0 inn channel_shunt_half
Xns1 inn n1 channel_series
Xny1 n1 channel_shunt
Xns2 n1 n2 channel_series
Xny2 n2 channel_shunt
Xns3 n2 n3 channel_series
Xny3 n3 channel_shunt
Xns4 n3 n4 channel_series
Xny4 n4 channel_shunt
Xns5 n4 n5 channel_series
Xny5 n5 channel_shunt
Xns6 n5 n6 channel_series
Xny6 n6 channel_shunt
Xns7 n6 n7 channel_series
Xny7 n7 channel_shunt
Xns8 n7 n8 channel_series
Xny8 n8 channel_shunt
Xns9 n8 n9 channel_series
Xny9 n9 channel_shunt
Xns10 n9 n10 channel_series
Xny10 n10 channel_shunt
Xns11 n10 n11 channel_series
Xny11 n11 channel_shunt
Xns12 n11 n12 channel_series
Xny12 n12 channel_shunt
Xns13 n12 n13 channel_series
Xny13 n13 channel_shunt
Xns14 n13 n14 channel_series
Xny14 n14 channel_shunt
Xns15 n14 n15 channel_series
Xny15 n15 channel_shunt
Xns16 n15 n16 channel_series
Xny16 n16 channel_shunt
Xns17 n16 n17 channel_series
Xny17 n17 channel_shunt
Xns18 n17 n18 channel_series
Xny18 n18 channel_shunt
Xns19 n18 n19 channel_series
Xny19 n19 channel_shunt
Xns20 n19 n20 channel_series
Xny20 n20 channel_shunt
Xns21 n20 n21 channel_series
Xny21 n21 channel_shunt
Xns22 n21 n22 channel_series
Xny22 n22 channel_shunt
Xns23 n22 n23 channel_series
Xny23 n23 channel_shunt
Xns24 n23 n24 channel_series
Xny24 n24 channel_shunt
Xns25 n24 n25 channel_series
Xny25 n25 channel_shunt
Xns26 n25 n26 channel_series
Xny26 n26 channel_shunt
Xns27 n26 n27 channel_series
Xny27 n27 channel_shunt
Xns28 n27 n28 channel_series
Xny28 n28 channel_shunt
Xns29 n28 n29 channel_series
Xny29 n29 channel_shunt
Xns30 n29 n30 channel_series
Xny30 n30 channel_shunt
Xns31 n30 n31 channel_series
Xny31 n31 channel_shunt
Xns32 n31 n32 channel_series
Xny32 n32 channel_shunt
Xns33 n32 n33 channel_series
Xny33 n33 channel_shunt
Xns34 n33 n34 channel_series
Xny34 n34 channel_shunt
Xns35 n34 n35 channel_series
Xny35 n35 channel_shunt
Xns36 n35 n36 channel_series
Xny36 n36 channel_shunt
Xns37 n36 n37 channel_series
Xny37 n37 channel_shunt
Xns38 n37 n38 channel_series
Xny38 n38 channel_shunt
Xns39 n38 n39 channel_series
Xny39 n39 channel_shunt
Xns40 n39 n40 channel_series
Xny40 n40 channel_shunt
Xns41 n40 n41 channel_series
Xny41 n41 channel_shunt
Xns42 n41 n42 channel_series
Xny42 n42 channel_shunt
Xns43 n42 n43 channel_series
Xny43 n43 channel_shunt
Xns44 n43 n44 channel_series
Xny44 n44 channel_shunt
Xns45 n44 n45 channel_series
Xny45 n45 channel_shunt
Xns46 n45 n46 channel_series
Xny46 n46 channel_shunt
Xns47 n46 n47 channel_series
Xny47 n47 channel_shunt
Xns48 n47 n48 channel_series
Xny48 n48 channel_shunt
Xns49 n48 n49 channel_series
Xny49 n49 channel_shunt
Xns50 n49 n50 channel_series
Xny50 n50 channel_shunt
Xns51 n50 n51 channel_series
Xny51 n51 channel_shunt
Xns52 n51 n52 channel_series
Xny52 n52 channel_shunt
Xns53 n52 n53 channel_series
Xny53 n53 channel_shunt
Xns54 n53 n54 channel_series
Xny54 n54 channel_shunt
Xns55 n54 n55 channel_series
Xny55 n55 channel_shunt
Xns56 n55 outn channel_series
Xnh1 outn channel_shunt_half
Cpadn2 outn 0 2e-13
.ends channel

* SECTION
.subckt channel_series a b
Rdc a m0 0.0714286
Lext m0 m1 1.17857e-09
Rskin1 m1 m2 0.559832
Lskin1 m1 m2 2.2275e-08
Rskin2 m2 m3 0.707986
Lskin2 m2 m3 3.75598e-09
Rskin3 m3 m4 2.30168
Lskin3 m3 m4 1.83162e-09
Rskin4 m4 m5 5.56474
Lskin4 m4 m5 6.32611e-10
Rskin5 m5 m6 17.8889
Lskin5 m5 m6 2.8471e-10
Rskin6 m6 b 55.7716
Lskin6 m6 b 1.26805e-10
.ends channel_series

.subckt channel_shunt a
Cline a 0 4.47004e-13
Rdiel1 a d1 329671
Cdiel1 d1 0 1.93108e-14
Rdiel2 a d2 78814.5
Cdiel2 d2 0 1.00968e-14
Rdiel3 a d3 7535.05
Cdiel3 d3 0 1.32012e-14
Rdiel4 a d4 837.543
Cdiel4 d4 0 1.46174e-14
.ends channel_shunt

.subckt channel_shunt_half a
Cline a 0 2.23502e-13
Rdiel1 a d1 659342
Cdiel1 d1 0 9.6554e-15
Rdiel2 a d2 157629
Cdiel2 d2 0 5.0484e-15
Rdiel3 a d3 15070.1
Cdiel3 d3 0 6.6006e-15
Rdiel4 a d4 1675.09
Cdiel4 d4 0 7.3087e-15
.ends channel_shunt_half
