* input channel ladder, generated: do not edit by hand
* made by python3 -m baltrack.channel write from bench/channel.toml
* source sha256 53c2025a5577d1ab96b081b083c1d387dc8426a6e0c2b7cbb6a5794727e3f365
* loss at 4.977 GHz: model 3.997 dB, ladder (fit) 3.996 dB
* two identical uncoupled 50 ohm lines, one per side
* 12 R-L-C sections with 3 skin (R||L) and 4 dielectric (R+C) branches, then a lossless T line

.subckt channel in_p in_n out_p out_n gnd

* p side
cp0 in_p gnd 2.12716e-14
rp0d1 in_p p0d1 38426
cp0d1 p0d1 gnd 2.05381e-13
rp0d2 in_p p0d2 16088.2
cp0d2 p0d2 gnd 7.34897e-14
rp0d3 in_p p0d3 2067
cp0d3 p0d3 gnd 2.30794e-14
rp0d4 in_p p0d4 613.001
cp0d4 p0d4 gnd 1.37458e-14
lp1 in_p p1a 2.03597e-10
rp1 p1a p1s0 0.0666667
rp1s1 p1s0 p1s1 0.0644119
lp1s1 p1s0 p1s1 6.8701e-09
rp1s2 p1s1 p1s2 0.806415
lp1s2 p1s1 p1s2 1.81622e-10
rp1s3 p1s2 p1 1.26218
lp1s3 p1s2 p1 2.07412e-11
cp1 p1 gnd 4.25432e-14
rp1d1 p1 p1d1 19213
cp1d1 p1d1 gnd 4.10763e-13
rp1d2 p1 p1d2 8044.08
cp1d2 p1d2 gnd 1.46979e-13
rp1d3 p1 p1d3 1033.5
cp1d3 p1d3 gnd 4.61589e-14
rp1d4 p1 p1d4 306.501
cp1d4 p1d4 gnd 2.74915e-14
lp2 p1 p2a 2.03597e-10
rp2 p2a p2s0 0.0666667
rp2s1 p2s0 p2s1 0.0644119
lp2s1 p2s0 p2s1 6.8701e-09
rp2s2 p2s1 p2s2 0.806415
lp2s2 p2s1 p2s2 1.81622e-10
rp2s3 p2s2 p2 1.26218
lp2s3 p2s2 p2 2.07412e-11
cp2 p2 gnd 4.25432e-14
rp2d1 p2 p2d1 19213
cp2d1 p2d1 gnd 4.10763e-13
rp2d2 p2 p2d2 8044.08
cp2d2 p2d2 gnd 1.46979e-13
rp2d3 p2 p2d3 1033.5
cp2d3 p2d3 gnd 4.61589e-14
rp2d4 p2 p2d4 306.501
cp2d4 p2d4 gnd 2.74915e-14
lp3 p2 p3a 2.03597e-10
rp3 p3a p3s0 0.0666667
rp3s1 p3s0 p3s1 0.0644119
lp3s1 p3s0 p3s1 6.8701e-09
rp3s2 p3s1 p3s2 0.806415
lp3s2 p3s1 p3s2 1.81622e-10
rp3s3 p3s2 p3 1.26218
lp3s3 p3s2 p3 2.07412e-11
cp3 p3 gnd 4.25432e-14
rp3d1 p3 p3d1 19213
cp3d1 p3d1 gnd 4.10763e-13
rp3d2 p3 p3d2 8044.08
cp3d2 p3d2 gnd 1.46979e-13
rp3d3 p3 p3d3 1033.5
cp3d3 p3d3 gnd 4.61589e-14
rp3d4 p3 p3d4 306.501
cp3d4 p3d4 gnd 2.74915e-14
lp4 p3 p4a 2.03597e-10
rp4 p4a p4s0 0.0666667
rp4s1 p4s0 p4s1 0.0644119
lp4s1 p4s0 p4s1 6.8701e-09
rp4s2 p4s1 p4s2 0.806415
lp4s2 p4s1 p4s2 1.81622e-10
rp4s3 p4s2 p4 1.26218
lp4s3 p4s2 p4 2.07412e-11
cp4 p4 gnd 4.25432e-14
rp4d1 p4 p4d1 19213
cp4d1 p4d1 gnd 4.10763e-13
rp4d2 p4 p4d2 8044.08
cp4d2 p4d2 gnd 1.46979e-13
rp4d3 p4 p4d3 1033.5
cp4d3 p4d3 gnd 4.61589e-14
rp4d4 p4 p4d4 306.501
cp4d4 p4d4 gnd 2.74915e-14
lp5 p4 p5a 2.03597e-10
rp5 p5a p5s0 0.0666667
rp5s1 p5s0 p5s1 0.0644119
lp5s1 p5s0 p5s1 6.8701e-09
rp5s2 p5s1 p5s2 0.806415
lp5s2 p5s1 p5s2 1.81622e-10
rp5s3 p5s2 p5 1.26218
lp5s3 p5s2 p5 2.07412e-11
cp5 p5 gnd 4.25432e-14
rp5d1 p5 p5d1 19213
cp5d1 p5d1 gnd 4.10763e-13
rp5d2 p5 p5d2 8044.08
cp5d2 p5d2 gnd 1.46979e-13
rp5d3 p5 p5d3 1033.5
cp5d3 p5d3 gnd 4.61589e-14
rp5d4 p5 p5d4 306.501
cp5d4 p5d4 gnd 2.74915e-14
lp6 p5 p6a 2.03597e-10
rp6 p6a p6s0 0.0666667
rp6s1 p6s0 p6s1 0.0644119
lp6s1 p6s0 p6s1 6.8701e-09
rp6s2 p6s1 p6s2 0.806415
lp6s2 p6s1 p6s2 1.81622e-10
rp6s3 p6s2 p6 1.26218
lp6s3 p6s2 p6 2.07412e-11
cp6 p6 gnd 4.25432e-14
rp6d1 p6 p6d1 19213
cp6d1 p6d1 gnd 4.10763e-13
rp6d2 p6 p6d2 8044.08
cp6d2 p6d2 gnd 1.46979e-13
rp6d3 p6 p6d3 1033.5
cp6d3 p6d3 gnd 4.61589e-14
rp6d4 p6 p6d4 306.501
cp6d4 p6d4 gnd 2.74915e-14
lp7 p6 p7a 2.03597e-10
rp7 p7a p7s0 0.0666667
rp7s1 p7s0 p7s1 0.0644119
lp7s1 p7s0 p7s1 6.8701e-09
rp7s2 p7s1 p7s2 0.806415
lp7s2 p7s1 p7s2 1.81622e-10
rp7s3 p7s2 p7 1.26218
lp7s3 p7s2 p7 2.07412e-11
cp7 p7 gnd 4.25432e-14
rp7d1 p7 p7d1 19213
cp7d1 p7d1 gnd 4.10763e-13
rp7d2 p7 p7d2 8044.08
cp7d2 p7d2 gnd 1.46979e-13
rp7d3 p7 p7d3 1033.5
cp7d3 p7d3 gnd 4.61589e-14
rp7d4 p7 p7d4 306.501
cp7d4 p7d4 gnd 2.74915e-14
lp8 p7 p8a 2.03597e-10
rp8 p8a p8s0 0.0666667
rp8s1 p8s0 p8s1 0.0644119
lp8s1 p8s0 p8s1 6.8701e-09
rp8s2 p8s1 p8s2 0.806415
lp8s2 p8s1 p8s2 1.81622e-10
rp8s3 p8s2 p8 1.26218
lp8s3 p8s2 p8 2.07412e-11
cp8 p8 gnd 4.25432e-14
rp8d1 p8 p8d1 19213
cp8d1 p8d1 gnd 4.10763e-13
rp8d2 p8 p8d2 8044.08
cp8d2 p8d2 gnd 1.46979e-13
rp8d3 p8 p8d3 1033.5
cp8d3 p8d3 gnd 4.61589e-14
rp8d4 p8 p8d4 306.501
cp8d4 p8d4 gnd 2.74915e-14
lp9 p8 p9a 2.03597e-10
rp9 p9a p9s0 0.0666667
rp9s1 p9s0 p9s1 0.0644119
lp9s1 p9s0 p9s1 6.8701e-09
rp9s2 p9s1 p9s2 0.806415
lp9s2 p9s1 p9s2 1.81622e-10
rp9s3 p9s2 p9 1.26218
lp9s3 p9s2 p9 2.07412e-11
cp9 p9 gnd 4.25432e-14
rp9d1 p9 p9d1 19213
cp9d1 p9d1 gnd 4.10763e-13
rp9d2 p9 p9d2 8044.08
cp9d2 p9d2 gnd 1.46979e-13
rp9d3 p9 p9d3 1033.5
cp9d3 p9d3 gnd 4.61589e-14
rp9d4 p9 p9d4 306.501
cp9d4 p9d4 gnd 2.74915e-14
lp10 p9 p10a 2.03597e-10
rp10 p10a p10s0 0.0666667
rp10s1 p10s0 p10s1 0.0644119
lp10s1 p10s0 p10s1 6.8701e-09
rp10s2 p10s1 p10s2 0.806415
lp10s2 p10s1 p10s2 1.81622e-10
rp10s3 p10s2 p10 1.26218
lp10s3 p10s2 p10 2.07412e-11
cp10 p10 gnd 4.25432e-14
rp10d1 p10 p10d1 19213
cp10d1 p10d1 gnd 4.10763e-13
rp10d2 p10 p10d2 8044.08
cp10d2 p10d2 gnd 1.46979e-13
rp10d3 p10 p10d3 1033.5
cp10d3 p10d3 gnd 4.61589e-14
rp10d4 p10 p10d4 306.501
cp10d4 p10d4 gnd 2.74915e-14
lp11 p10 p11a 2.03597e-10
rp11 p11a p11s0 0.0666667
rp11s1 p11s0 p11s1 0.0644119
lp11s1 p11s0 p11s1 6.8701e-09
rp11s2 p11s1 p11s2 0.806415
lp11s2 p11s1 p11s2 1.81622e-10
rp11s3 p11s2 p11 1.26218
lp11s3 p11s2 p11 2.07412e-11
cp11 p11 gnd 4.25432e-14
rp11d1 p11 p11d1 19213
cp11d1 p11d1 gnd 4.10763e-13
rp11d2 p11 p11d2 8044.08
cp11d2 p11d2 gnd 1.46979e-13
rp11d3 p11 p11d3 1033.5
cp11d3 p11d3 gnd 4.61589e-14
rp11d4 p11 p11d4 306.501
cp11d4 p11d4 gnd 2.74915e-14
lp12 p11 p12a 2.03597e-10
rp12 p12a p12s0 0.0666667
rp12s1 p12s0 p12s1 0.0644119
lp12s1 p12s0 p12s1 6.8701e-09
rp12s2 p12s1 p12s2 0.806415
lp12s2 p12s1 p12s2 1.81622e-10
rp12s3 p12s2 p12 1.26218
lp12s3 p12s2 p12 2.07412e-11
cp12 p12 gnd 2.12716e-14
rp12d1 p12 p12d1 38426
cp12d1 p12d1 gnd 2.05381e-13
rp12d2 p12 p12d2 16088.2
cp12d2 p12d2 gnd 7.34897e-14
rp12d3 p12 p12d3 2067
cp12d3 p12d3 gnd 2.30794e-14
rp12d4 p12 p12d4 613.001
cp12d4 p12d4 gnd 1.37458e-14
tp p12 gnd out_p gnd z0=50 td=5.98895e-10 rel=10

* n side
cn0 in_n gnd 2.12716e-14
rn0d1 in_n n0d1 38426
cn0d1 n0d1 gnd 2.05381e-13
rn0d2 in_n n0d2 16088.2
cn0d2 n0d2 gnd 7.34897e-14
rn0d3 in_n n0d3 2067
cn0d3 n0d3 gnd 2.30794e-14
rn0d4 in_n n0d4 613.001
cn0d4 n0d4 gnd 1.37458e-14
ln1 in_n n1a 2.03597e-10
rn1 n1a n1s0 0.0666667
rn1s1 n1s0 n1s1 0.0644119
ln1s1 n1s0 n1s1 6.8701e-09
rn1s2 n1s1 n1s2 0.806415
ln1s2 n1s1 n1s2 1.81622e-10
rn1s3 n1s2 n1 1.26218
ln1s3 n1s2 n1 2.07412e-11
cn1 n1 gnd 4.25432e-14
rn1d1 n1 n1d1 19213
cn1d1 n1d1 gnd 4.10763e-13
rn1d2 n1 n1d2 8044.08
cn1d2 n1d2 gnd 1.46979e-13
rn1d3 n1 n1d3 1033.5
cn1d3 n1d3 gnd 4.61589e-14
rn1d4 n1 n1d4 306.501
cn1d4 n1d4 gnd 2.74915e-14
ln2 n1 n2a 2.03597e-10
rn2 n2a n2s0 0.0666667
rn2s1 n2s0 n2s1 0.0644119
ln2s1 n2s0 n2s1 6.8701e-09
rn2s2 n2s1 n2s2 0.806415
ln2s2 n2s1 n2s2 1.81622e-10
rn2s3 n2s2 n2 1.26218
ln2s3 n2s2 n2 2.07412e-11
cn2 n2 gnd 4.25432e-14
rn2d1 n2 n2d1 19213
cn2d1 n2d1 gnd 4.10763e-13
rn2d2 n2 n2d2 8044.08
cn2d2 n2d2 gnd 1.46979e-13
rn2d3 n2 n2d3 1033.5
cn2d3 n2d3 gnd 4.61589e-14
rn2d4 n2 n2d4 306.501
cn2d4 n2d4 gnd 2.74915e-14
ln3 n2 n3a 2.03597e-10
rn3 n3a n3s0 0.0666667
rn3s1 n3s0 n3s1 0.0644119
ln3s1 n3s0 n3s1 6.8701e-09
rn3s2 n3s1 n3s2 0.806415
ln3s2 n3s1 n3s2 1.81622e-10
rn3s3 n3s2 n3 1.26218
ln3s3 n3s2 n3 2.07412e-11
cn3 n3 gnd 4.25432e-14
rn3d1 n3 n3d1 19213
cn3d1 n3d1 gnd 4.10763e-13
rn3d2 n3 n3d2 8044.08
cn3d2 n3d2 gnd 1.46979e-13
rn3d3 n3 n3d3 1033.5
cn3d3 n3d3 gnd 4.61589e-14
rn3d4 n3 n3d4 306.501
cn3d4 n3d4 gnd 2.74915e-14
ln4 n3 n4a 2.03597e-10
rn4 n4a n4s0 0.0666667
rn4s1 n4s0 n4s1 0.0644119
ln4s1 n4s0 n4s1 6.8701e-09
rn4s2 n4s1 n4s2 0.806415
ln4s2 n4s1 n4s2 1.81622e-10
rn4s3 n4s2 n4 1.26218
ln4s3 n4s2 n4 2.07412e-11
cn4 n4 gnd 4.25432e-14
rn4d1 n4 n4d1 19213
cn4d1 n4d1 gnd 4.10763e-13
rn4d2 n4 n4d2 8044.08
cn4d2 n4d2 gnd 1.46979e-13
rn4d3 n4 n4d3 1033.5
cn4d3 n4d3 gnd 4.61589e-14
rn4d4 n4 n4d4 306.501
cn4d4 n4d4 gnd 2.74915e-14
ln5 n4 n5a 2.03597e-10
rn5 n5a n5s0 0.0666667
rn5s1 n5s0 n5s1 0.0644119
ln5s1 n5s0 n5s1 6.8701e-09
rn5s2 n5s1 n5s2 0.806415
ln5s2 n5s1 n5s2 1.81622e-10
rn5s3 n5s2 n5 1.26218
ln5s3 n5s2 n5 2.07412e-11
cn5 n5 gnd 4.25432e-14
rn5d1 n5 n5d1 19213
cn5d1 n5d1 gnd 4.10763e-13
rn5d2 n5 n5d2 8044.08
cn5d2 n5d2 gnd 1.46979e-13
rn5d3 n5 n5d3 1033.5
cn5d3 n5d3 gnd 4.61589e-14
rn5d4 n5 n5d4 306.501
cn5d4 n5d4 gnd 2.74915e-14
ln6 n5 n6a 2.03597e-10
rn6 n6a n6s0 0.0666667
rn6s1 n6s0 n6s1 0.0644119
ln6s1 n6s0 n6s1 6.8701e-09
rn6s2 n6s1 n6s2 0.806415
ln6s2 n6s1 n6s2 1.81622e-10
rn6s3 n6s2 n6 1.26218
ln6s3 n6s2 n6 2.07412e-11
cn6 n6 gnd 4.25432e-14
rn6d1 n6 n6d1 19213
cn6d1 n6d1 gnd 4.10763e-13
rn6d2 n6 n6d2 8044.08
cn6d2 n6d2 gnd 1.46979e-13
rn6d3 n6 n6d3 1033.5
cn6d3 n6d3 gnd 4.61589e-14
rn6d4 n6 n6d4 306.501
cn6d4 n6d4 gnd 2.74915e-14
ln7 n6 n7a 2.03597e-10
rn7 n7a n7s0 0.0666667
rn7s1 n7s0 n7s1 0.0644119
ln7s1 n7s0 n7s1 6.8701e-09
rn7s2 n7s1 n7s2 0.806415
ln7s2 n7s1 n7s2 1.81622e-10
rn7s3 n7s2 n7 1.26218
ln7s3 n7s2 n7 2.07412e-11
cn7 n7 gnd 4.25432e-14
rn7d1 n7 n7d1 19213
cn7d1 n7d1 gnd 4.10763e-13
rn7d2 n7 n7d2 8044.08
cn7d2 n7d2 gnd 1.46979e-13
rn7d3 n7 n7d3 1033.5
cn7d3 n7d3 gnd 4.61589e-14
rn7d4 n7 n7d4 306.501
cn7d4 n7d4 gnd 2.74915e-14
ln8 n7 n8a 2.03597e-10
rn8 n8a n8s0 0.0666667
rn8s1 n8s0 n8s1 0.0644119
ln8s1 n8s0 n8s1 6.8701e-09
rn8s2 n8s1 n8s2 0.806415
ln8s2 n8s1 n8s2 1.81622e-10
rn8s3 n8s2 n8 1.26218
ln8s3 n8s2 n8 2.07412e-11
cn8 n8 gnd 4.25432e-14
rn8d1 n8 n8d1 19213
cn8d1 n8d1 gnd 4.10763e-13
rn8d2 n8 n8d2 8044.08
cn8d2 n8d2 gnd 1.46979e-13
rn8d3 n8 n8d3 1033.5
cn8d3 n8d3 gnd 4.61589e-14
rn8d4 n8 n8d4 306.501
cn8d4 n8d4 gnd 2.74915e-14
ln9 n8 n9a 2.03597e-10
rn9 n9a n9s0 0.0666667
rn9s1 n9s0 n9s1 0.0644119
ln9s1 n9s0 n9s1 6.8701e-09
rn9s2 n9s1 n9s2 0.806415
ln9s2 n9s1 n9s2 1.81622e-10
rn9s3 n9s2 n9 1.26218
ln9s3 n9s2 n9 2.07412e-11
cn9 n9 gnd 4.25432e-14
rn9d1 n9 n9d1 19213
cn9d1 n9d1 gnd 4.10763e-13
rn9d2 n9 n9d2 8044.08
cn9d2 n9d2 gnd 1.46979e-13
rn9d3 n9 n9d3 1033.5
cn9d3 n9d3 gnd 4.61589e-14
rn9d4 n9 n9d4 306.501
cn9d4 n9d4 gnd 2.74915e-14
ln10 n9 n10a 2.03597e-10
rn10 n10a n10s0 0.0666667
rn10s1 n10s0 n10s1 0.0644119
ln10s1 n10s0 n10s1 6.8701e-09
rn10s2 n10s1 n10s2 0.806415
ln10s2 n10s1 n10s2 1.81622e-10
rn10s3 n10s2 n10 1.26218
ln10s3 n10s2 n10 2.07412e-11
cn10 n10 gnd 4.25432e-14
rn10d1 n10 n10d1 19213
cn10d1 n10d1 gnd 4.10763e-13
rn10d2 n10 n10d2 8044.08
cn10d2 n10d2 gnd 1.46979e-13
rn10d3 n10 n10d3 1033.5
cn10d3 n10d3 gnd 4.61589e-14
rn10d4 n10 n10d4 306.501
cn10d4 n10d4 gnd 2.74915e-14
ln11 n10 n11a 2.03597e-10
rn11 n11a n11s0 0.0666667
rn11s1 n11s0 n11s1 0.0644119
ln11s1 n11s0 n11s1 6.8701e-09
rn11s2 n11s1 n11s2 0.806415
ln11s2 n11s1 n11s2 1.81622e-10
rn11s3 n11s2 n11 1.26218
ln11s3 n11s2 n11 2.07412e-11
cn11 n11 gnd 4.25432e-14
rn11d1 n11 n11d1 19213
cn11d1 n11d1 gnd 4.10763e-13
rn11d2 n11 n11d2 8044.08
cn11d2 n11d2 gnd 1.46979e-13
rn11d3 n11 n11d3 1033.5
cn11d3 n11d3 gnd 4.61589e-14
rn11d4 n11 n11d4 306.501
cn11d4 n11d4 gnd 2.74915e-14
ln12 n11 n12a 2.03597e-10
rn12 n12a n12s0 0.0666667
rn12s1 n12s0 n12s1 0.0644119
ln12s1 n12s0 n12s1 6.8701e-09
rn12s2 n12s1 n12s2 0.806415
ln12s2 n12s1 n12s2 1.81622e-10
rn12s3 n12s2 n12 1.26218
ln12s3 n12s2 n12 2.07412e-11
cn12 n12 gnd 2.12716e-14
rn12d1 n12 n12d1 38426
cn12d1 n12d1 gnd 2.05381e-13
rn12d2 n12 n12d2 16088.2
cn12d2 n12d2 gnd 7.34897e-14
rn12d3 n12 n12d3 2067
cn12d3 n12d3 gnd 2.30794e-14
rn12d4 n12 n12d4 613.001
cn12d4 n12d4 gnd 1.37458e-14
tn n12 gnd out_n gnd z0=50 td=5.98895e-10 rel=10

.ends channel
