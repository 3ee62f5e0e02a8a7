magic
tech sky130A
magscale 1 2
timestamp 1797737671
<< checkpaint >>
rect -1260 1842 1628 1852
rect -1298 -999 1666 1842
rect -1260 -1308 1628 -999
<< nwell >>
rect -38 261 406 582
<< pwell >>
rect 29 -17 339 203
<< pmoslvt >>
rect 80 312 280 396
<< nmoslvt >>
rect 80 74 160 178
rect 202 74 282 178
<< ndiff >>
rect 27 143 80 178
rect 27 109 35 143
rect 69 109 80 143
rect 27 74 80 109
rect 160 74 202 178
rect 282 143 335 178
rect 282 109 293 143
rect 327 109 335 143
rect 282 74 335 109
<< pdiff >>
rect 27 371 80 396
rect 27 337 35 371
rect 69 337 80 371
rect 27 312 80 337
rect 280 371 335 396
rect 280 337 293 371
rect 327 337 335 371
rect 280 312 335 337
<< ndiffc >>
rect 35 109 69 143
rect 293 109 327 143
<< pdiffc >>
rect 35 337 69 371
rect 293 337 327 371
<< poly >>
rect 80 396 280 422
rect 80 280 280 312
rect 80 264 282 280
rect 80 230 104 264
rect 138 230 282 264
rect 80 204 282 230
rect 80 178 160 204
rect 202 178 282 204
rect 80 48 160 74
rect 202 48 282 74
<< polycont >>
rect 104 230 138 264
<< locali >>
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 368 561
rect 35 371 69 527
rect 35 321 69 337
rect 293 371 327 387
rect 88 264 204 280
rect 88 230 104 264
rect 138 230 204 264
rect 88 214 204 230
rect 35 143 69 159
rect 35 17 69 109
rect 293 143 327 337
rect 293 93 327 109
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 368 17
<< viali >>
rect 29 527 63 561
rect 121 527 155 561
rect 213 527 247 561
rect 305 527 339 561
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
<< metal1 >>
rect 0 561 368 592
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 368 561
rect 0 496 368 527
rect 0 17 368 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 368 17
rect 0 -48 368 -17
<< labels >>
flabel metal1 s 0 496 368 592 0 FreeSans 320 0 0 0 VPWR
port 5 nsew power bidirectional abutment
flabel metal1 s 0 -48 368 48 0 FreeSans 320 0 0 0 VGND
port 2 nsew ground bidirectional abutment
flabel pwell s 29 -17 63 17 0 FreeSans 320 0 0 0 VNB
port 3 nsew ground bidirectional
flabel nwell s 29 527 63 561 0 FreeSans 320 0 0 0 VPB
port 4 nsew power bidirectional
flabel locali s 88 214 204 280 0 FreeSans 320 0 0 0 A
port 1 nsew signal input
rlabel locali s 293 230 327 260 1 Y
flabel locali s 293 214 327 280 0 FreeSans 320 0 0 0 Y
port 6 nsew signal output
<< properties >>
string GDS_END 3122
string GDS_FILE rrsrc__inv_1.gds
string GDS_START 114
integer UNUSED_COUNT 3
dimension UNUSED_BOX 0 0 10 10
string FIXED_BBOX 0 0 368 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y R90
string MASKHINTS_HVTP 0 468 368 582
string MASKHINTS_NSDM 0 -38 368 203
string MASKHINTS_PSDM 0 271 368 582
<< end >>
