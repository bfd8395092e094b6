magic
tech ihp-sg13g2
timestamp 1797387268
<< error_p >>
rect 7 386 617 393
rect 7 363 617 370
rect 7 8 617 15
rect 7 -15 617 -8
<< nwell >>
rect -24 175 648 417
<< nmos >>
rect 45 99 58 141
rect 114 99 127 141
rect 165 99 178 141
rect 267 77 280 122
rect 318 77 331 122
rect 369 48 382 122
rect 420 48 433 122
rect 471 48 484 122
rect 522 48 535 122
<< pmos >>
rect 45 216 58 306
rect 114 216 127 306
rect 165 216 178 306
rect 267 216 280 306
rect 318 216 331 306
rect 369 216 382 328
rect 420 216 433 328
rect 471 216 484 328
rect 522 216 535 328
<< ndiff >>
rect 11 129 45 141
rect 11 106 18 129
rect 34 106 45 129
rect 11 99 45 106
rect 58 134 114 141
rect 58 106 78 134
rect 94 106 114 134
rect 58 99 114 106
rect 127 129 165 141
rect 127 106 138 129
rect 154 106 165 129
rect 127 99 165 106
rect 178 134 212 141
rect 178 106 189 134
rect 205 106 212 134
rect 178 99 212 106
rect 233 115 267 122
rect 233 84 240 115
rect 256 84 267 115
rect 233 77 267 84
rect 280 77 318 122
rect 331 110 369 122
rect 331 84 342 110
rect 358 84 369 110
rect 331 77 369 84
rect 338 48 369 77
rect 382 115 420 122
rect 382 55 393 115
rect 409 55 420 115
rect 382 48 420 55
rect 433 110 471 122
rect 433 55 444 110
rect 460 55 471 110
rect 433 48 471 55
rect 484 115 522 122
rect 484 55 495 115
rect 511 55 522 115
rect 484 48 522 55
rect 535 110 569 122
rect 535 55 546 110
rect 562 55 569 110
rect 535 48 569 55
<< pdiff >>
rect 338 306 369 328
rect 11 299 45 306
rect 11 223 18 299
rect 34 223 45 299
rect 11 216 45 223
rect 58 216 114 306
rect 127 299 165 306
rect 127 230 138 299
rect 154 230 165 299
rect 127 216 165 230
rect 178 299 212 306
rect 178 223 189 299
rect 205 223 212 299
rect 178 216 212 223
rect 233 299 267 306
rect 233 230 240 299
rect 256 230 267 299
rect 233 216 267 230
rect 280 299 318 306
rect 280 223 291 299
rect 307 223 318 299
rect 280 216 318 223
rect 331 299 369 306
rect 331 230 342 299
rect 358 230 369 299
rect 331 216 369 230
rect 382 321 420 328
rect 382 223 393 321
rect 409 223 420 321
rect 382 216 420 223
rect 433 321 471 328
rect 433 230 444 321
rect 460 230 471 321
rect 433 216 471 230
rect 484 321 522 328
rect 484 223 495 321
rect 511 223 522 321
rect 484 216 522 223
rect 535 321 569 328
rect 535 230 546 321
rect 562 230 569 321
rect 535 216 569 230
<< ndiffc >>
rect 18 106 34 129
rect 78 106 94 134
rect 138 106 154 129
rect 189 106 205 134
rect 240 84 256 115
rect 342 84 358 110
rect 393 55 409 115
rect 444 55 460 110
rect 495 55 511 115
rect 546 55 562 110
<< pdiffc >>
rect 18 223 34 299
rect 138 230 154 299
rect 189 223 205 299
rect 240 230 256 299
rect 291 223 307 299
rect 342 230 358 299
rect 393 223 409 321
rect 444 230 460 321
rect 495 223 511 321
rect 546 230 562 321
<< psubdiff >>
rect 0 8 624 15
rect 0 -8 16 8
rect 32 -8 64 8
rect 80 -8 112 8
rect 128 -8 160 8
rect 176 -8 208 8
rect 224 -8 256 8
rect 272 -8 304 8
rect 320 -8 352 8
rect 368 -8 400 8
rect 416 -8 448 8
rect 464 -8 496 8
rect 512 -8 544 8
rect 560 -8 592 8
rect 608 -8 624 8
rect 0 -15 624 -8
<< nsubdiff >>
rect 0 386 624 393
rect 0 370 16 386
rect 32 370 64 386
rect 80 370 112 386
rect 128 370 160 386
rect 176 370 208 386
rect 224 370 256 386
rect 272 370 304 386
rect 320 370 352 386
rect 368 370 400 386
rect 416 370 448 386
rect 464 370 496 386
rect 512 370 544 386
rect 560 370 592 386
rect 608 370 624 386
rect 0 363 624 370
<< psubdiffcont >>
rect 16 -8 32 8
rect 64 -8 80 8
rect 112 -8 128 8
rect 160 -8 176 8
rect 208 -8 224 8
rect 256 -8 272 8
rect 304 -8 320 8
rect 352 -8 368 8
rect 400 -8 416 8
rect 448 -8 464 8
rect 496 -8 512 8
rect 544 -8 560 8
rect 592 -8 608 8
<< nsubdiffcont >>
rect 16 370 32 386
rect 64 370 80 386
rect 112 370 128 386
rect 160 370 176 386
rect 208 370 224 386
rect 256 370 272 386
rect 304 370 320 386
rect 352 370 368 386
rect 400 370 416 386
rect 448 370 464 386
rect 496 370 512 386
rect 544 370 560 386
rect 592 370 608 386
<< poly >>
rect 45 343 331 356
rect 45 306 58 343
rect 114 306 127 324
rect 165 306 178 324
rect 267 306 280 324
rect 318 306 331 343
rect 369 328 382 346
rect 420 328 433 346
rect 471 328 484 346
rect 522 328 535 346
rect 45 141 58 216
rect 114 185 127 216
rect 165 185 178 216
rect 267 198 280 216
rect 114 178 178 185
rect 114 162 138 178
rect 154 162 178 178
rect 250 191 280 198
rect 250 175 257 191
rect 273 175 280 191
rect 250 168 280 175
rect 114 155 178 162
rect 114 141 127 155
rect 165 141 178 155
rect 267 122 280 168
rect 318 161 331 216
rect 369 209 382 216
rect 420 209 433 216
rect 471 209 484 216
rect 522 209 535 216
rect 352 202 535 209
rect 352 186 359 202
rect 375 196 535 202
rect 375 186 382 196
rect 352 179 382 186
rect 318 154 348 161
rect 318 138 325 154
rect 341 138 348 154
rect 318 131 348 138
rect 318 122 331 131
rect 369 122 382 140
rect 420 122 433 140
rect 471 122 484 140
rect 522 122 535 140
rect 45 81 58 99
rect 114 81 127 99
rect 165 81 178 99
rect 71 61 101 68
rect 71 45 78 61
rect 94 45 101 61
rect 267 59 280 77
rect 318 59 331 77
rect 71 35 101 45
rect 369 35 382 48
rect 420 35 433 48
rect 471 35 484 48
rect 522 35 535 48
rect 71 22 535 35
<< polycont >>
rect 138 162 154 178
rect 257 175 273 191
rect 359 186 375 202
rect 325 138 341 154
rect 78 45 94 61
<< metal1 >>
rect 0 386 624 400
rect 0 370 16 386
rect 32 370 64 386
rect 80 370 112 386
rect 128 370 160 386
rect 176 370 208 386
rect 224 370 256 386
rect 272 370 304 386
rect 320 370 352 386
rect 368 370 400 386
rect 416 370 448 386
rect 464 370 496 386
rect 512 370 544 386
rect 560 370 592 386
rect 608 370 624 386
rect 0 356 624 370
rect 18 299 34 304
rect 138 299 154 356
rect 138 225 154 230
rect 189 299 205 304
rect 18 176 34 223
rect 240 299 256 356
rect 240 225 256 230
rect 291 299 307 304
rect 112 178 166 203
rect 18 160 94 176
rect 78 134 94 160
rect 112 162 138 178
rect 154 162 166 178
rect 112 157 166 162
rect 189 191 205 223
rect 342 299 358 356
rect 342 225 358 230
rect 393 321 423 326
rect 291 202 307 223
rect 409 223 423 321
rect 444 321 460 356
rect 444 225 460 230
rect 495 321 525 326
rect 359 202 375 207
rect 257 191 273 196
rect 189 175 257 191
rect 189 134 205 175
rect 257 170 273 175
rect 291 186 359 202
rect 291 146 307 186
rect 359 181 375 186
rect 393 185 423 223
rect 511 223 525 321
rect 546 321 562 356
rect 546 225 562 230
rect 495 185 525 223
rect 18 129 34 134
rect 18 22 34 106
rect 78 61 94 106
rect 78 40 94 45
rect 138 129 154 134
rect 138 22 154 106
rect 189 101 205 106
rect 240 130 307 146
rect 325 154 365 163
rect 341 138 365 154
rect 325 133 365 138
rect 393 155 525 185
rect 240 115 256 130
rect 393 115 423 155
rect 495 115 525 155
rect 240 79 256 84
rect 342 110 358 115
rect 342 22 358 84
rect 409 55 423 115
rect 393 50 423 55
rect 444 110 460 115
rect 444 22 460 55
rect 511 55 525 115
rect 495 50 525 55
rect 546 110 562 115
rect 546 22 562 55
rect 0 8 624 22
rect 0 -8 16 8
rect 32 -8 64 8
rect 80 -8 112 8
rect 128 -8 160 8
rect 176 -8 208 8
rect 224 -8 256 8
rect 272 -8 304 8
rect 320 -8 352 8
rect 368 -8 400 8
rect 416 -8 448 8
rect 464 -8 496 8
rect 512 -8 544 8
rect 560 -8 592 8
rect 608 -8 624 8
rect 0 -22 624 -8
<< labels >>
flabel metal1 0 -22 624 22 0 FreeSans 80 0 0 0 VSS
port 1 nsew ground bidirectional abutment
flabel metal1 0 356 624 400 0 FreeSans 80 0 0 0 VDD
port 2 nsew power bidirectional abutment
flabel metal1 325 133 365 163 0 FreeSans 80 0 0 0 A
port 3 nsew signal input
flabel metal1 112 157 166 203 0 FreeSans 80 0 0 0 TE_B
port 4 nsew signal input
flabel metal1 393 50 423 326 0 FreeSans 80 0 0 0 Z
port 5 nsew signal output
flabel metal1 423 155 495 185 0 FreeSans 80 0 0 0 Z
port 5 nsew signal output
flabel metal1 495 50 525 326 0 FreeSans 80 0 0 0 Z
port 5 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 624 378
string LEFclass CORE
string LEFsite CoreSite
string LEFsymmetry X Y
string MASKHINTS_PSD -7 176 631 360 -7 -18 631 18
<< end >>
