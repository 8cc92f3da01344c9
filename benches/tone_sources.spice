* Four tones on the differential input, each 4a peak-to-peak differential, phases spread
* A deck sets a and f1..f4 and includes the bench fixture.
vinp INPS P3 sin(0 {a} {f1} 0 0 0)
vp3 P3 P2 sin(0 {a} {f2} 0 0 60)
vp2 P2 P1 sin(0 {a} {f3} 0 0 150)
vp1 P1 VCM sin(0 {a} {f4} 0 0 250)
vinn INNS N3 sin(0 {-a} {f1} 0 0 0)
vn3 N3 N2 sin(0 {-a} {f2} 0 0 60)
vn2 N2 N1 sin(0 {-a} {f3} 0 0 150)
vn1 N1 VCM sin(0 {-a} {f4} 0 0 250)
