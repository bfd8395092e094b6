magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797386305
<< nwell >>
rect -48 350 1008 834
<< nmos >>
rect 211 96 237 216
rect 315 96 341 216
rect 419 96 445 216
rect 625 96 651 244
rect 697 96 723 244
rect 801 96 827 244
<< pmos >>
rect 211 524 237 660
rect 315 524 341 660
rect 419 524 445 660
rect 697 436 723 660
rect 801 436 827 660
<< ndiff >>
rect 556 230 625 244
rect 110 202 211 216
rect 110 110 124 202
rect 156 110 211 202
rect 110 96 211 110
rect 237 194 315 216
rect 237 110 260 194
rect 292 110 315 194
rect 237 96 315 110
rect 341 96 419 216
rect 445 202 514 216
rect 445 110 468 202
rect 500 110 514 202
rect 445 96 514 110
rect 556 110 570 230
rect 602 110 625 230
rect 556 96 625 110
rect 651 96 697 244
rect 723 230 801 244
rect 723 110 746 230
rect 778 110 801 230
rect 723 96 801 110
rect 827 230 896 244
rect 827 110 850 230
rect 882 110 896 230
rect 827 96 896 110
<< pdiff >>
rect 110 646 211 660
rect 110 538 124 646
rect 156 538 211 646
rect 110 524 211 538
rect 237 524 315 660
rect 341 646 419 660
rect 341 538 364 646
rect 396 538 419 646
rect 341 524 419 538
rect 445 646 514 660
rect 445 538 468 646
rect 500 538 514 646
rect 445 524 514 538
rect 556 646 697 660
rect 556 450 570 646
rect 602 450 697 646
rect 556 436 697 450
rect 723 646 801 660
rect 723 450 746 646
rect 778 450 801 646
rect 723 436 801 450
rect 827 646 896 660
rect 827 450 850 646
rect 882 450 896 646
rect 827 436 896 450
<< ndiffc >>
rect 124 110 156 202
rect 260 110 292 194
rect 468 110 500 202
rect 570 110 602 230
rect 746 110 778 230
rect 850 110 882 230
<< pdiffc >>
rect 124 538 156 646
rect 364 538 396 646
rect 468 538 500 646
rect 570 450 602 646
rect 746 450 778 646
rect 850 450 882 646
<< psubdiff >>
rect 0 16 960 30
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
rect 928 -16 960 16
rect 0 -30 960 -16
<< nsubdiff >>
rect 0 772 960 786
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
rect 928 740 960 772
rect 0 726 960 740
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
<< poly >>
rect 211 660 237 696
rect 315 660 341 696
rect 419 660 445 696
rect 697 660 723 696
rect 801 660 827 696
rect 211 398 237 524
rect 315 510 341 524
rect 419 510 445 524
rect 315 484 445 510
rect 315 398 341 484
rect 454 434 514 448
rect 454 402 468 434
rect 500 414 514 434
rect 697 414 723 436
rect 500 402 723 414
rect 194 384 254 398
rect 194 352 208 384
rect 240 352 254 384
rect 194 338 254 352
rect 298 384 358 398
rect 454 388 723 402
rect 298 352 312 384
rect 344 352 358 384
rect 298 338 651 352
rect 211 216 237 338
rect 315 326 651 338
rect 315 216 341 326
rect 382 276 445 290
rect 382 244 396 276
rect 428 244 445 276
rect 625 244 651 326
rect 697 244 723 388
rect 801 370 827 436
rect 760 356 827 370
rect 760 324 774 356
rect 806 324 827 356
rect 760 310 827 324
rect 801 244 827 310
rect 382 230 445 244
rect 419 216 445 230
rect 211 60 237 96
rect 315 60 341 96
rect 419 60 445 96
rect 625 60 651 96
rect 697 60 723 96
rect 801 60 827 96
<< polycont >>
rect 468 402 500 434
rect 208 352 240 384
rect 312 352 344 384
rect 396 244 428 276
rect 774 324 806 356
<< metal1 >>
rect 0 772 960 800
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
rect 928 740 960 772
rect 0 712 960 740
rect 124 646 156 656
rect 124 276 156 538
rect 364 646 396 712
rect 364 528 396 538
rect 468 646 500 656
rect 468 434 500 538
rect 194 384 254 424
rect 194 352 208 384
rect 240 352 254 384
rect 194 312 254 352
rect 298 384 358 424
rect 298 352 312 384
rect 344 352 358 384
rect 298 312 358 352
rect 396 276 428 286
rect 124 244 396 276
rect 124 202 156 244
rect 396 234 428 244
rect 124 100 156 110
rect 260 194 292 204
rect 260 44 292 110
rect 468 202 500 402
rect 468 100 500 110
rect 570 646 602 656
rect 570 356 602 450
rect 746 646 778 712
rect 746 440 778 450
rect 850 646 882 656
rect 774 356 806 366
rect 570 324 774 356
rect 570 230 602 324
rect 774 314 806 324
rect 570 100 602 110
rect 746 230 778 240
rect 746 44 778 110
rect 850 230 882 450
rect 850 100 882 110
rect 0 16 960 44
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
rect 928 -16 960 16
rect 0 -44 960 -16
<< labels >>
flabel metal1 194 312 254 424 0 FreeSans 160 0 0 0 D
port 1 nsew signal input
flabel metal1 298 312 358 424 0 FreeSans 160 0 0 0 CLK
port 2 nsew signal input
flabel metal1 850 100 882 656 0 FreeSans 160 0 0 0 Q
port 3 nsew signal output
flabel metal1 0 712 960 800 0 FreeSans 160 0 0 0 VDD
port 4 nsew power bidirectional abutment
flabel metal1 0 -44 960 44 0 FreeSans 160 0 0 0 VSS
port 5 nsew ground bidirectional abutment
flabel metal1 124 520 156 538 0 FreeSans 160 0 0 0 N1
flabel metal1 468 520 500 538 0 FreeSans 160 0 0 0 N2
flabel metal1 570 646 602 656 0 FreeSans 160 0 0 0 N3
<< properties >>
string FIXED_BBOX 0 0 960 756
string LEFclass CORE
string LEFsite CoreSite
string LEFsymmetry X Y
string MASKHINTS_PSD -14 352 974 720 -14 -36 974 36
<< end >>
