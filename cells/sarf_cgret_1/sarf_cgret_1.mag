magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797386623
<< nwell >>
rect -48 350 1296 834
<< nmos >>
rect 92 96 118 244
rect 308 142 334 242
rect 388 142 414 242
rect 517 142 543 242
rect 596 142 622 242
rect 698 142 724 242
rect 902 142 928 270
rect 1004 142 1030 270
rect 1116 96 1142 244
<< pmos >>
rect 92 436 118 660
rect 308 466 334 594
rect 388 466 414 594
rect 517 466 543 594
rect 596 466 622 594
rect 698 466 724 594
rect 902 466 928 634
rect 1004 466 1030 634
rect 1116 436 1142 660
<< ndiff >>
rect 24 230 92 244
rect 24 110 38 230
rect 70 110 92 230
rect 24 96 92 110
rect 118 220 186 244
rect 118 110 140 220
rect 172 110 186 220
rect 118 96 186 110
rect 834 256 902 270
rect 240 198 308 242
rect 240 160 254 198
rect 286 160 308 198
rect 240 142 308 160
rect 334 142 388 242
rect 414 198 517 242
rect 414 160 436 198
rect 468 160 517 198
rect 414 142 517 160
rect 543 142 596 242
rect 622 198 698 242
rect 622 160 644 198
rect 676 160 698 198
rect 622 142 698 160
rect 724 198 792 242
rect 724 160 746 198
rect 778 160 792 198
rect 724 142 792 160
rect 834 156 848 256
rect 880 156 902 256
rect 834 142 902 156
rect 928 142 1004 270
rect 1030 244 1098 270
rect 1030 214 1116 244
rect 1030 156 1052 214
rect 1084 156 1116 214
rect 1030 142 1116 156
rect 1052 96 1116 142
rect 1142 230 1210 244
rect 1142 110 1164 230
rect 1196 110 1210 230
rect 1142 96 1210 110
<< pdiff >>
rect 24 646 92 660
rect 24 450 38 646
rect 70 450 92 646
rect 24 436 92 450
rect 118 646 200 660
rect 118 490 140 646
rect 172 594 200 646
rect 1052 634 1116 660
rect 834 620 902 634
rect 172 490 308 594
rect 118 466 308 490
rect 334 466 388 594
rect 414 580 517 594
rect 414 480 436 580
rect 468 480 517 580
rect 414 466 517 480
rect 543 466 596 594
rect 622 580 698 594
rect 622 480 644 580
rect 676 480 698 580
rect 622 466 698 480
rect 724 580 792 594
rect 724 480 746 580
rect 778 480 792 580
rect 724 466 792 480
rect 834 480 848 620
rect 880 480 902 620
rect 834 466 902 480
rect 928 620 1004 634
rect 928 480 950 620
rect 982 480 1004 620
rect 928 466 1004 480
rect 1030 620 1116 634
rect 1030 490 1052 620
rect 1084 490 1116 620
rect 1030 466 1116 490
rect 118 436 200 466
rect 1052 436 1116 466
rect 1142 646 1210 660
rect 1142 450 1164 646
rect 1196 450 1210 646
rect 1142 436 1210 450
<< ndiffc >>
rect 38 110 70 230
rect 140 110 172 220
rect 254 160 286 198
rect 436 160 468 198
rect 644 160 676 198
rect 746 160 778 198
rect 848 156 880 256
rect 1052 156 1084 214
rect 1164 110 1196 230
<< pdiffc >>
rect 38 450 70 646
rect 140 490 172 646
rect 436 480 468 580
rect 644 480 676 580
rect 746 480 778 580
rect 848 480 880 620
rect 950 480 982 620
rect 1052 490 1084 620
rect 1164 450 1196 646
<< psubdiff >>
rect 0 16 1248 30
rect 0 -16 32 16
rect 64 -16 128 16
rect 160 -16 224 16
rect 256 -16 320 16
rect 352 -16 416 16
rect 448 -16 512 16
rect 544 -16 608 16
rect 640 -16 704 16
rect 736 -16 800 16
rect 832 -16 896 16
rect 928 -16 992 16
rect 1024 -16 1088 16
rect 1120 -16 1184 16
rect 1216 -16 1248 16
rect 0 -30 1248 -16
<< nsubdiff >>
rect 0 772 1248 786
rect 0 740 32 772
rect 64 740 128 772
rect 160 740 224 772
rect 256 740 320 772
rect 352 740 416 772
rect 448 740 512 772
rect 544 740 608 772
rect 640 740 704 772
rect 736 740 800 772
rect 832 740 896 772
rect 928 740 992 772
rect 1024 740 1088 772
rect 1120 740 1184 772
rect 1216 740 1248 772
rect 0 726 1248 740
<< psubdiffcont >>
rect 32 -16 64 16
rect 128 -16 160 16
rect 224 -16 256 16
rect 320 -16 352 16
rect 416 -16 448 16
rect 512 -16 544 16
rect 608 -16 640 16
rect 704 -16 736 16
rect 800 -16 832 16
rect 896 -16 928 16
rect 992 -16 1024 16
rect 1088 -16 1120 16
rect 1184 -16 1216 16
<< nsubdiffcont >>
rect 32 740 64 772
rect 128 740 160 772
rect 224 740 256 772
rect 320 740 352 772
rect 416 740 448 772
rect 512 740 544 772
rect 608 740 640 772
rect 704 740 736 772
rect 800 740 832 772
rect 896 740 928 772
rect 992 740 1024 772
rect 1088 740 1120 772
rect 1184 740 1216 772
<< poly >>
rect 92 660 118 696
rect 388 686 724 712
rect 308 594 334 630
rect 388 594 414 686
rect 517 594 543 630
rect 596 594 622 630
rect 698 594 724 686
rect 902 634 928 670
rect 1004 634 1030 670
rect 1116 660 1142 696
rect 92 420 118 436
rect 92 406 166 420
rect 92 374 120 406
rect 152 374 166 406
rect 92 360 166 374
rect 92 244 118 360
rect 308 330 334 466
rect 388 430 414 466
rect 517 420 543 466
rect 500 406 560 420
rect 500 394 514 406
rect 388 374 514 394
rect 546 374 560 406
rect 388 368 560 374
rect 183 306 243 320
rect 183 274 197 306
rect 229 274 243 306
rect 183 260 243 274
rect 291 316 351 330
rect 291 284 305 316
rect 337 284 351 316
rect 291 270 351 284
rect 92 60 118 96
rect 200 70 226 260
rect 308 242 334 270
rect 388 242 414 368
rect 500 360 560 368
rect 500 302 560 316
rect 500 270 514 302
rect 546 270 560 302
rect 500 256 560 270
rect 517 242 543 256
rect 596 242 622 466
rect 698 316 724 466
rect 902 316 928 466
rect 664 302 928 316
rect 664 270 678 302
rect 710 290 928 302
rect 710 270 724 290
rect 902 270 928 290
rect 1004 270 1030 466
rect 1116 412 1142 436
rect 1082 398 1142 412
rect 1082 366 1096 398
rect 1128 366 1142 398
rect 1082 352 1142 366
rect 664 256 724 270
rect 698 242 724 256
rect 1116 244 1142 352
rect 308 106 334 142
rect 388 106 414 142
rect 517 106 543 142
rect 596 70 622 142
rect 698 106 724 142
rect 902 106 928 142
rect 1004 70 1030 142
rect 200 44 1030 70
rect 1116 60 1142 96
<< polycont >>
rect 120 374 152 406
rect 514 374 546 406
rect 197 274 229 306
rect 305 284 337 316
rect 514 270 546 302
rect 678 270 710 302
rect 1096 366 1128 398
<< metal1 >>
rect 0 772 1248 800
rect 0 740 32 772
rect 64 740 128 772
rect 160 740 224 772
rect 256 740 320 772
rect 352 740 416 772
rect 448 740 512 772
rect 544 740 608 772
rect 640 740 704 772
rect 736 740 800 772
rect 832 740 896 772
rect 928 740 992 772
rect 1024 740 1088 772
rect 1120 740 1184 772
rect 1216 740 1248 772
rect 0 712 1248 740
rect 24 646 84 656
rect 24 450 38 646
rect 70 450 84 646
rect 140 646 172 712
rect 140 480 172 490
rect 436 580 468 590
rect 24 306 84 450
rect 120 406 152 420
rect 436 406 468 480
rect 644 580 676 712
rect 848 620 880 712
rect 644 470 676 480
rect 746 580 778 590
rect 746 406 778 480
rect 848 470 880 480
rect 950 620 982 630
rect 1052 620 1084 712
rect 1052 480 1084 490
rect 1164 646 1224 656
rect 152 374 468 406
rect 504 374 514 406
rect 546 374 778 406
rect 950 398 982 480
rect 1196 450 1224 646
rect 1096 398 1128 412
rect 120 360 152 374
rect 280 316 360 330
rect 24 274 197 306
rect 229 274 239 306
rect 280 284 305 316
rect 337 284 360 316
rect 24 230 84 274
rect 280 270 360 284
rect 24 110 38 230
rect 70 110 84 230
rect 24 100 84 110
rect 140 220 172 230
rect 140 44 172 110
rect 254 198 286 208
rect 254 44 286 160
rect 436 198 468 374
rect 504 302 710 316
rect 504 270 514 302
rect 546 270 678 302
rect 504 256 710 270
rect 436 150 468 160
rect 644 198 676 208
rect 644 44 676 160
rect 746 198 778 374
rect 746 146 778 160
rect 848 366 1096 398
rect 848 256 880 366
rect 1096 352 1128 366
rect 1164 230 1224 450
rect 848 146 880 156
rect 1052 214 1084 224
rect 1052 44 1084 156
rect 1196 110 1224 230
rect 1164 100 1224 110
rect 0 16 1248 44
rect 0 -16 32 16
rect 64 -16 128 16
rect 160 -16 224 16
rect 256 -16 320 16
rect 352 -16 416 16
rect 448 -16 512 16
rect 544 -16 608 16
rect 640 -16 704 16
rect 736 -16 800 16
rect 832 -16 896 16
rect 928 -16 992 16
rect 1024 -16 1088 16
rect 1120 -16 1184 16
rect 1216 -16 1248 16
rect 0 -44 1248 -16
<< labels >>
flabel metal1 0 -44 1248 44 0 FreeSans 160 0 0 0 VSS
port 1 nsew ground bidirectional abutment
flabel metal1 0 712 1248 800 0 FreeSans 160 0 0 0 VDD
port 2 nsew power bidirectional abutment
flabel metal1 504 256 710 316 0 FreeSans 160 0 0 0 CLK
port 3 nsew signal input
flabel metal1 280 270 360 330 0 FreeSans 160 0 0 0 GATE
port 4 nsew signal input
flabel metal1 1164 100 1224 656 0 FreeSans 160 0 0 0 GCLK
port 5 nsew signal output
flabel metal1 24 100 84 656 0 FreeSans 160 0 0 0 RETB
port 6 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 1248 756
string LEFclass CORE
string LEFsite CoreSite
string LEFsymmetry X Y
string MASKHINTS_PSD -14 352 1262 720 -14 -36 1262 36
<< end >>
