ring modes of INVBB_1
*-------------------------------------------------------------------------------
* ring_modes.sp   one and three edges circulating in a ring
*-------------------------------------------------------------------------------

.include models.inc
.include ring_inverter.inc
.temp 25

* supplies
.param supply = 1.2
vsupply  vdd  0  {supply}
vbody    vbn  0  0

* ring of 101 stages
x0    n0    n1    vdd  0  vbn  INVBB_1
x1    n1    n2    vdd  0  vbn  INVBB_1
x2    n2    n3    vdd  0  vbn  INVBB_1
x3    n3    n4    vdd  0  vbn  INVBB_1
x4    n4    n5    vdd  0  vbn  INVBB_1
x5    n5    n6    vdd  0  vbn  INVBB_1
x6    n6    n7    vdd  0  vbn  INVBB_1
x7    n7    n8    vdd  0  vbn  INVBB_1
x8    n8    n9    vdd  0  vbn  INVBB_1
x9    n9    n10   vdd  0  vbn  INVBB_1
x10   n10   n11   vdd  0  vbn  INVBB_1
x11   n11   n12   vdd  0  vbn  INVBB_1
x12   n12   n13   vdd  0  vbn  INVBB_1
x13   n13   n14   vdd  0  vbn  INVBB_1
x14   n14   n15   vdd  0  vbn  INVBB_1
x15   n15   n16   vdd  0  vbn  INVBB_1
x16   n16   n17   vdd  0  vbn  INVBB_1
x17   n17   n18   vdd  0  vbn  INVBB_1
x18   n18   n19   vdd  0  vbn  INVBB_1
x19   n19   n20   vdd  0  vbn  INVBB_1
x20   n20   n21   vdd  0  vbn  INVBB_1
x21   n21   n22   vdd  0  vbn  INVBB_1
x22   n22   n23   vdd  0  vbn  INVBB_1
x23   n23   n24   vdd  0  vbn  INVBB_1
x24   n24   n25   vdd  0  vbn  INVBB_1
x25   n25   n26   vdd  0  vbn  INVBB_1
x26   n26   n27   vdd  0  vbn  INVBB_1
x27   n27   n28   vdd  0  vbn  INVBB_1
x28   n28   n29   vdd  0  vbn  INVBB_1
x29   n29   n30   vdd  0  vbn  INVBB_1
x30   n30   n31   vdd  0  vbn  INVBB_1
x31   n31   n32   vdd  0  vbn  INVBB_1
x32   n32   n33   vdd  0  vbn  INVBB_1
x33   n33   n34   vdd  0  vbn  INVBB_1
x34   n34   n35   vdd  0  vbn  INVBB_1
x35   n35   n36   vdd  0  vbn  INVBB_1
x36   n36   n37   vdd  0  vbn  INVBB_1
x37   n37   n38   vdd  0  vbn  INVBB_1
x38   n38   n39   vdd  0  vbn  INVBB_1
x39   n39   n40   vdd  0  vbn  INVBB_1
x40   n40   n41   vdd  0  vbn  INVBB_1
x41   n41   n42   vdd  0  vbn  INVBB_1
x42   n42   n43   vdd  0  vbn  INVBB_1
x43   n43   n44   vdd  0  vbn  INVBB_1
x44   n44   n45   vdd  0  vbn  INVBB_1
x45   n45   n46   vdd  0  vbn  INVBB_1
x46   n46   n47   vdd  0  vbn  INVBB_1
x47   n47   n48   vdd  0  vbn  INVBB_1
x48   n48   n49   vdd  0  vbn  INVBB_1
x49   n49   n50   vdd  0  vbn  INVBB_1
x50   n50   n51   vdd  0  vbn  INVBB_1
x51   n51   n52   vdd  0  vbn  INVBB_1
x52   n52   n53   vdd  0  vbn  INVBB_1
x53   n53   n54   vdd  0  vbn  INVBB_1
x54   n54   n55   vdd  0  vbn  INVBB_1
x55   n55   n56   vdd  0  vbn  INVBB_1
x56   n56   n57   vdd  0  vbn  INVBB_1
x57   n57   n58   vdd  0  vbn  INVBB_1
x58   n58   n59   vdd  0  vbn  INVBB_1
x59   n59   n60   vdd  0  vbn  INVBB_1
x60   n60   n61   vdd  0  vbn  INVBB_1
x61   n61   n62   vdd  0  vbn  INVBB_1
x62   n62   n63   vdd  0  vbn  INVBB_1
x63   n63   n64   vdd  0  vbn  INVBB_1
x64   n64   n65   vdd  0  vbn  INVBB_1
x65   n65   n66   vdd  0  vbn  INVBB_1
x66   n66   n67   vdd  0  vbn  INVBB_1
x67   n67   n68   vdd  0  vbn  INVBB_1
x68   n68   n69   vdd  0  vbn  INVBB_1
x69   n69   n70   vdd  0  vbn  INVBB_1
x70   n70   n71   vdd  0  vbn  INVBB_1
x71   n71   n72   vdd  0  vbn  INVBB_1
x72   n72   n73   vdd  0  vbn  INVBB_1
x73   n73   n74   vdd  0  vbn  INVBB_1
x74   n74   n75   vdd  0  vbn  INVBB_1
x75   n75   n76   vdd  0  vbn  INVBB_1
x76   n76   n77   vdd  0  vbn  INVBB_1
x77   n77   n78   vdd  0  vbn  INVBB_1
x78   n78   n79   vdd  0  vbn  INVBB_1
x79   n79   n80   vdd  0  vbn  INVBB_1
x80   n80   n81   vdd  0  vbn  INVBB_1
x81   n81   n82   vdd  0  vbn  INVBB_1
x82   n82   n83   vdd  0  vbn  INVBB_1
x83   n83   n84   vdd  0  vbn  INVBB_1
x84   n84   n85   vdd  0  vbn  INVBB_1
x85   n85   n86   vdd  0  vbn  INVBB_1
x86   n86   n87   vdd  0  vbn  INVBB_1
x87   n87   n88   vdd  0  vbn  INVBB_1
x88   n88   n89   vdd  0  vbn  INVBB_1
x89   n89   n90   vdd  0  vbn  INVBB_1
x90   n90   n91   vdd  0  vbn  INVBB_1
x91   n91   n92   vdd  0  vbn  INVBB_1
x92   n92   n93   vdd  0  vbn  INVBB_1
x93   n93   n94   vdd  0  vbn  INVBB_1
x94   n94   n95   vdd  0  vbn  INVBB_1
x95   n95   n96   vdd  0  vbn  INVBB_1
x96   n96   n97   vdd  0  vbn  INVBB_1
x97   n97   n98   vdd  0  vbn  INVBB_1
x98   n98   n99   vdd  0  vbn  INVBB_1
x99   n99   n100  vdd  0  vbn  INVBB_1
x100  n100  n0    vdd  0  vbn  INVBB_1

* starting state
* A defect is a stage whose input and output start equal. Stage 0 always holds
* one; edges = 3 adds two more at stages 34 and 68.
.param edges = 1
.func defects(k) {ternary_fcn(k > 0, 1, 0) + ternary_fcn(edges == 3, ternary_fcn(k > 34, 1, 0) + ternary_fcn(k > 68, 1, 0), 0)}
.func level(k)   {ternary_fcn(floor((k + defects(k)) / 2) * 2 == k + defects(k), supply, 0)}
.ic v(n0)={level(0)}      v(n1)={level(1)}      v(n2)={level(2)}      v(n3)={level(3)}      v(n4)={level(4)}
+   v(n5)={level(5)}      v(n6)={level(6)}      v(n7)={level(7)}      v(n8)={level(8)}      v(n9)={level(9)}
+   v(n10)={level(10)}    v(n11)={level(11)}    v(n12)={level(12)}    v(n13)={level(13)}    v(n14)={level(14)}
+   v(n15)={level(15)}    v(n16)={level(16)}    v(n17)={level(17)}    v(n18)={level(18)}    v(n19)={level(19)}
+   v(n20)={level(20)}    v(n21)={level(21)}    v(n22)={level(22)}    v(n23)={level(23)}    v(n24)={level(24)}
+   v(n25)={level(25)}    v(n26)={level(26)}    v(n27)={level(27)}    v(n28)={level(28)}    v(n29)={level(29)}
+   v(n30)={level(30)}    v(n31)={level(31)}    v(n32)={level(32)}    v(n33)={level(33)}    v(n34)={level(34)}
+   v(n35)={level(35)}    v(n36)={level(36)}    v(n37)={level(37)}    v(n38)={level(38)}    v(n39)={level(39)}
+   v(n40)={level(40)}    v(n41)={level(41)}    v(n42)={level(42)}    v(n43)={level(43)}    v(n44)={level(44)}
+   v(n45)={level(45)}    v(n46)={level(46)}    v(n47)={level(47)}    v(n48)={level(48)}    v(n49)={level(49)}
+   v(n50)={level(50)}    v(n51)={level(51)}    v(n52)={level(52)}    v(n53)={level(53)}    v(n54)={level(54)}
+   v(n55)={level(55)}    v(n56)={level(56)}    v(n57)={level(57)}    v(n58)={level(58)}    v(n59)={level(59)}
+   v(n60)={level(60)}    v(n61)={level(61)}    v(n62)={level(62)}    v(n63)={level(63)}    v(n64)={level(64)}
+   v(n65)={level(65)}    v(n66)={level(66)}    v(n67)={level(67)}    v(n68)={level(68)}    v(n69)={level(69)}
+   v(n70)={level(70)}    v(n71)={level(71)}    v(n72)={level(72)}    v(n73)={level(73)}    v(n74)={level(74)}
+   v(n75)={level(75)}    v(n76)={level(76)}    v(n77)={level(77)}    v(n78)={level(78)}    v(n79)={level(79)}
+   v(n80)={level(80)}    v(n81)={level(81)}    v(n82)={level(82)}    v(n83)={level(83)}    v(n84)={level(84)}
+   v(n85)={level(85)}    v(n86)={level(86)}    v(n87)={level(87)}    v(n88)={level(88)}    v(n89)={level(89)}
+   v(n90)={level(90)}    v(n91)={level(91)}    v(n92)={level(92)}    v(n93)={level(93)}    v(n94)={level(94)}
+   v(n95)={level(95)}    v(n96)={level(96)}    v(n97)={level(97)}    v(n98)={level(98)}    v(n99)={level(99)}
+   v(n100)={level(100)}

.control
set num_threads=1
set noinit
save v(n50)

* one edge
tran 1p 40n 0 5p
let start  = 27n
* upward crossings
let above  = v(n50) gt 0.6
let points = length(above)
let rising = above[1,points-1] gt above[0,points-2]
let stamp  = time[1,points-1]
* meas prints every result; the redirect leaves only the figures at the end.
meas tran one_first when v(n50)=0.6 rise=1 td=$&start > /dev/null
let one_rises = floor(mean(rising * (stamp ge one_first)) * length(rising) + 0.5)
meas tran one_last  when v(n50)=0.6 rise=$&one_rises td=$&start > /dev/null
let period = (one_last - one_first) / (one_rises - 1)

* windows
let stop        = 32 * period
let early_start = period
let early_end   = stop / 3
let late_start  = 2 * stop / 3

* three edges
alterparam edges = 3
reset
tran 1p $&stop 0 5p
* upward crossings
let above  = v(n50) gt 0.6
let points = length(above)
let rising = above[1,points-1] gt above[0,points-2]
let stamp  = time[1,points-1]

* early window
meas tran early_first  when v(n50)=0.6 rise=1 td=$&tran1.early_start > /dev/null
let early_rises = floor(mean(rising * (stamp ge early_first) * (stamp le tran1.early_end)) * length(rising) + 0.5)
meas tran early_last   when v(n50)=0.6 rise=$&early_rises td=$&tran1.early_start > /dev/null
* Crossings at n50 alternate rise and fall, so the time between two of them
* is the spacing of two neighbouring edges.
meas tran early_cross1 when v(n50)=0.6 cross=1 td=$&tran1.early_start > /dev/null
meas tran early_cross2 when v(n50)=0.6 cross=2 td=$&tran1.early_start > /dev/null
meas tran early_cross3 when v(n50)=0.6 cross=3 td=$&tran1.early_start > /dev/null
meas tran early_cross4 when v(n50)=0.6 cross=4 td=$&tran1.early_start > /dev/null
let early_gaps    = vector(3)
let early_gaps[0] = early_cross2 - early_cross1
let early_gaps[1] = early_cross3 - early_cross2
let early_gaps[2] = early_cross4 - early_cross3

* late window
meas tran late_first  when v(n50)=0.6 rise=1 td=$&tran1.late_start > /dev/null
let late_rises = floor(mean(rising * (stamp ge late_first)) * length(rising) + 0.5)
meas tran late_last   when v(n50)=0.6 rise=$&late_rises td=$&tran1.late_start > /dev/null
meas tran late_cross1 when v(n50)=0.6 cross=1 td=$&tran1.late_start > /dev/null
meas tran late_cross2 when v(n50)=0.6 cross=2 td=$&tran1.late_start > /dev/null
meas tran late_cross3 when v(n50)=0.6 cross=3 td=$&tran1.late_start > /dev/null
meas tran late_cross4 when v(n50)=0.6 cross=4 td=$&tran1.late_start > /dev/null
let late_gaps    = vector(3)
let late_gaps[0] = late_cross2 - late_cross1
let late_gaps[1] = late_cross3 - late_cross2
let late_gaps[2] = late_cross4 - late_cross3

* figures
* One edge passes every stage twice per period.
let stage_delay              = tran1.period / 202
let stage_delay_ps           = stage_delay * 1e12
let one_edge_ghz             = 1e-9 / tran1.period
let three_edge_early_ghz     = 1e-9 * (early_rises - 1) / (early_last - early_first)
let three_edge_late_ghz      = 1e-9 * (late_rises - 1) / (late_last - late_first)
let ratio_early              = three_edge_early_ghz / one_edge_ghz
let ratio_late               = three_edge_late_ghz / one_edge_ghz
let early_spacing_min_stages = vecmin(early_gaps) / stage_delay
let early_spacing_max_stages = vecmax(early_gaps) / stage_delay
let late_spacing_min_stages  = vecmin(late_gaps) / stage_delay
let late_spacing_max_stages  = vecmax(late_gaps) / stage_delay
let stop_ns                  = tran1.stop * 1e9
print stage_delay_ps one_edge_ghz stop_ns
print three_edge_early_ghz three_edge_late_ghz ratio_early ratio_late
print early_spacing_min_stages early_spacing_max_stages
print late_spacing_min_stages late_spacing_max_stages
.endc

.end
