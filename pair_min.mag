magic
tech ihp-sg13g2
magscale 1 2
timestamp 1798191063
<< checkpaint >>
rect -2000 -2000 2001 2001
<< nmos >>
rect -472 0 -446 200
rect -370 0 -344 200
rect -268 0 -242 200
rect -166 0 -140 200
rect -64 0 -38 200
rect 38 0 64 200
rect 140 0 166 200
rect 242 0 268 200
rect 344 0 370 200
rect 446 0 472 200
<< ndiff >>
rect -540 186 -472 200
rect -540 14 -526 186
rect -494 14 -472 186
rect -540 0 -472 14
rect -446 186 -370 200
rect -446 14 -424 186
rect -392 14 -370 186
rect -446 0 -370 14
rect -344 186 -268 200
rect -344 14 -322 186
rect -290 14 -268 186
rect -344 0 -268 14
rect -242 186 -166 200
rect -242 14 -220 186
rect -188 14 -166 186
rect -242 0 -166 14
rect -140 186 -64 200
rect -140 14 -118 186
rect -86 14 -64 186
rect -140 0 -64 14
rect -38 186 38 200
rect -38 14 -16 186
rect 16 14 38 186
rect -38 0 38 14
rect 64 186 140 200
rect 64 14 86 186
rect 118 14 140 186
rect 64 0 140 14
rect 166 186 242 200
rect 166 14 188 186
rect 220 14 242 186
rect 166 0 242 14
rect 268 186 344 200
rect 268 14 290 186
rect 322 14 344 186
rect 268 0 344 14
rect 370 186 446 200
rect 370 14 392 186
rect 424 14 446 186
rect 370 0 446 14
rect 472 186 540 200
rect 472 14 494 186
rect 526 14 540 186
rect 472 0 540 14
<< ndiffc >>
rect -526 14 -494 186
rect -424 14 -392 186
rect -322 14 -290 186
rect -220 14 -188 186
rect -118 14 -86 186
rect -16 14 16 186
rect 86 14 118 186
rect 188 14 220 186
rect 290 14 322 186
rect 392 14 424 186
rect 494 14 526 186
<< psubdiff >>
rect -692 572 692 592
rect -692 540 -662 572
rect -630 540 -594 572
rect -562 540 -526 572
rect -494 540 -458 572
rect -426 540 -390 572
rect -358 540 -322 572
rect -290 540 -254 572
rect -222 540 -186 572
rect -154 540 -118 572
rect -86 540 -50 572
rect -18 540 18 572
rect 50 540 86 572
rect 118 540 154 572
rect 186 540 222 572
rect 254 540 290 572
rect 322 540 358 572
rect 390 540 426 572
rect 458 540 494 572
rect 526 540 562 572
rect 594 540 630 572
rect 662 540 692 572
rect -692 520 692 540
rect -692 503 -620 520
rect -692 471 -672 503
rect -640 471 -620 503
rect -692 435 -620 471
rect -692 403 -672 435
rect -640 403 -620 435
rect -692 367 -620 403
rect -692 335 -672 367
rect -640 335 -620 367
rect -692 299 -620 335
rect -692 267 -672 299
rect -640 267 -620 299
rect -692 231 -620 267
rect 620 503 692 520
rect 620 471 640 503
rect 672 471 692 503
rect 620 435 692 471
rect 620 403 640 435
rect 672 403 692 435
rect 620 367 692 403
rect 620 335 640 367
rect 672 335 692 367
rect 620 299 692 335
rect 620 267 640 299
rect 672 267 692 299
rect -692 199 -672 231
rect -640 199 -620 231
rect 620 231 692 267
rect -692 163 -620 199
rect -692 131 -672 163
rect -640 131 -620 163
rect -692 95 -620 131
rect -692 63 -672 95
rect -640 63 -620 95
rect -692 27 -620 63
rect -692 -5 -672 27
rect -640 -5 -620 27
rect 620 199 640 231
rect 672 199 692 231
rect 620 163 692 199
rect 620 131 640 163
rect 672 131 692 163
rect 620 95 692 131
rect 620 63 640 95
rect 672 63 692 95
rect 620 27 692 63
rect -692 -41 -620 -5
rect -692 -73 -672 -41
rect -640 -73 -620 -41
rect -692 -109 -620 -73
rect -692 -141 -672 -109
rect -640 -141 -620 -109
rect 620 -5 640 27
rect 672 -5 692 27
rect 620 -41 692 -5
rect 620 -73 640 -41
rect 672 -73 692 -41
rect 620 -109 692 -73
rect -692 -177 -620 -141
rect -692 -209 -672 -177
rect -640 -209 -620 -177
rect -692 -245 -620 -209
rect -692 -277 -672 -245
rect -640 -277 -620 -245
rect -692 -313 -620 -277
rect -692 -345 -672 -313
rect -640 -345 -620 -313
rect -692 -381 -620 -345
rect -692 -413 -672 -381
rect -640 -413 -620 -381
rect -692 -430 -620 -413
rect 620 -141 640 -109
rect 672 -141 692 -109
rect 620 -177 692 -141
rect 620 -209 640 -177
rect 672 -209 692 -177
rect 620 -245 692 -209
rect 620 -277 640 -245
rect 672 -277 692 -245
rect 620 -313 692 -277
rect 620 -345 640 -313
rect 672 -345 692 -313
rect 620 -381 692 -345
rect 620 -413 640 -381
rect 672 -413 692 -381
rect 620 -430 692 -413
rect -692 -450 692 -430
rect -692 -482 -662 -450
rect -630 -482 -594 -450
rect -562 -482 -526 -450
rect -494 -482 -458 -450
rect -426 -482 -390 -450
rect -358 -482 -322 -450
rect -290 -482 -254 -450
rect -222 -482 -186 -450
rect -154 -482 -118 -450
rect -86 -482 -50 -450
rect -18 -482 18 -450
rect 50 -482 86 -450
rect 118 -482 154 -450
rect 186 -482 222 -450
rect 254 -482 290 -450
rect 322 -482 358 -450
rect 390 -482 426 -450
rect 458 -482 494 -450
rect 526 -482 562 -450
rect 594 -482 630 -450
rect 662 -482 692 -450
rect -692 -502 692 -482
<< psubdiffcont >>
rect -662 540 -630 572
rect -594 540 -562 572
rect -526 540 -494 572
rect -458 540 -426 572
rect -390 540 -358 572
rect -322 540 -290 572
rect -254 540 -222 572
rect -186 540 -154 572
rect -118 540 -86 572
rect -50 540 -18 572
rect 18 540 50 572
rect 86 540 118 572
rect 154 540 186 572
rect 222 540 254 572
rect 290 540 322 572
rect 358 540 390 572
rect 426 540 458 572
rect 494 540 526 572
rect 562 540 594 572
rect 630 540 662 572
rect -672 471 -640 503
rect -672 403 -640 435
rect -672 335 -640 367
rect -672 267 -640 299
rect 640 471 672 503
rect 640 403 672 435
rect 640 335 672 367
rect 640 267 672 299
rect -672 199 -640 231
rect -672 131 -640 163
rect -672 63 -640 95
rect -672 -5 -640 27
rect 640 199 672 231
rect 640 131 672 163
rect 640 63 672 95
rect -672 -73 -640 -41
rect -672 -141 -640 -109
rect 640 -5 672 27
rect 640 -73 672 -41
rect -672 -209 -640 -177
rect -672 -277 -640 -245
rect -672 -345 -640 -313
rect -672 -413 -640 -381
rect 640 -141 672 -109
rect 640 -209 672 -177
rect 640 -277 672 -245
rect 640 -345 672 -313
rect 640 -413 672 -381
rect -662 -482 -630 -450
rect -594 -482 -562 -450
rect -526 -482 -494 -450
rect -458 -482 -426 -450
rect -390 -482 -358 -450
rect -322 -482 -290 -450
rect -254 -482 -222 -450
rect -186 -482 -154 -450
rect -118 -482 -86 -450
rect -50 -482 -18 -450
rect 18 -482 50 -450
rect 86 -482 118 -450
rect 154 -482 186 -450
rect 222 -482 254 -450
rect 290 -482 322 -450
rect 358 -482 390 -450
rect 426 -482 458 -450
rect 494 -482 526 -450
rect 562 -482 594 -450
rect 630 -482 662 -450
<< poly >>
rect -472 200 -446 236
rect -370 200 -344 236
rect -268 200 -242 236
rect -166 200 -140 236
rect -64 200 -38 236
rect 38 200 64 236
rect 140 200 166 236
rect 242 200 268 236
rect 344 200 370 236
rect 446 200 472 236
rect -472 -50 -446 0
rect -540 -64 -446 -50
rect -540 -96 -526 -64
rect -494 -96 -446 -64
rect -540 -110 -446 -96
rect -370 -50 -344 0
rect -268 -50 -242 0
rect -370 -64 -242 -50
rect -370 -96 -322 -64
rect -290 -96 -242 -64
rect -370 -110 -242 -96
rect -166 -50 -140 0
rect -64 -50 -38 0
rect -166 -64 -38 -50
rect -166 -96 -118 -64
rect -86 -96 -38 -64
rect -166 -110 -38 -96
rect 38 -50 64 0
rect 140 -50 166 0
rect 38 -64 166 -50
rect 38 -96 86 -64
rect 118 -96 166 -64
rect 38 -110 166 -96
rect 242 -50 268 0
rect 344 -50 370 0
rect 242 -64 370 -50
rect 242 -96 290 -64
rect 322 -96 370 -64
rect 242 -110 370 -96
rect 446 -50 472 0
rect 446 -64 540 -50
rect 446 -96 494 -64
rect 526 -96 540 -64
rect 446 -110 540 -96
<< polycont >>
rect -526 -96 -494 -64
rect -322 -96 -290 -64
rect -118 -96 -86 -64
rect 86 -96 118 -64
rect 290 -96 322 -64
rect 494 -96 526 -64
<< metal1 >>
rect -692 572 692 592
rect -692 540 -662 572
rect -630 540 -594 572
rect -562 540 -526 572
rect -494 540 -458 572
rect -426 540 -390 572
rect -358 540 -322 572
rect -290 540 -254 572
rect -222 540 -186 572
rect -154 540 -118 572
rect -86 540 -50 572
rect -18 540 18 572
rect 50 540 86 572
rect 118 540 154 572
rect 186 540 222 572
rect 254 540 290 572
rect 322 540 358 572
rect 390 540 426 572
rect 458 540 494 572
rect 526 540 562 572
rect 594 540 630 572
rect 662 540 692 572
rect -692 520 692 540
rect -692 503 -620 520
rect -692 471 -672 503
rect -640 471 -620 503
rect -692 435 -620 471
rect 620 503 692 520
rect 620 471 640 503
rect 672 471 692 503
rect -692 403 -672 435
rect -640 403 -620 435
rect -692 367 -620 403
rect -692 335 -672 367
rect -640 335 -620 367
rect -692 299 -620 335
rect -692 267 -672 299
rect -640 267 -620 299
rect -692 231 -620 267
rect -692 199 -672 231
rect -640 199 -620 231
rect -692 163 -620 199
rect -328 310 -284 440
rect -328 270 -326 310
rect -286 270 -284 310
rect -692 131 -672 163
rect -640 131 -620 163
rect -692 95 -620 131
rect -692 63 -672 95
rect -640 63 -620 95
rect -692 27 -620 63
rect -692 -5 -672 27
rect -640 -5 -620 27
rect -692 -41 -620 -5
rect -692 -73 -672 -41
rect -640 -73 -620 -41
rect -692 -109 -620 -73
rect -532 186 -488 196
rect -532 176 -526 186
rect -494 176 -488 186
rect -532 24 -530 176
rect -490 24 -488 176
rect -532 14 -526 24
rect -494 14 -488 24
rect -532 -64 -488 14
rect -430 186 -386 196
rect -430 176 -424 186
rect -392 176 -386 186
rect -430 24 -428 176
rect -388 24 -386 176
rect -430 14 -424 24
rect -392 14 -386 24
rect -430 4 -386 14
rect -328 186 -284 270
rect -124 430 -80 440
rect -124 390 -122 430
rect -82 390 -80 430
rect -328 14 -322 186
rect -290 14 -284 186
rect -328 4 -284 14
rect -226 186 -182 196
rect -226 176 -220 186
rect -188 176 -182 186
rect -226 24 -224 176
rect -184 24 -182 176
rect -226 14 -220 24
rect -188 14 -182 24
rect -226 4 -182 14
rect -124 186 -80 390
rect 80 430 124 440
rect 80 390 82 430
rect 122 390 124 430
rect -124 14 -118 186
rect -86 14 -80 186
rect -124 4 -80 14
rect -22 186 22 196
rect -22 176 -16 186
rect 16 176 22 186
rect -22 24 -20 176
rect 20 24 22 176
rect -22 14 -16 24
rect 16 14 22 24
rect -22 4 22 14
rect 80 186 124 390
rect 284 310 328 440
rect 284 270 286 310
rect 326 270 328 310
rect 80 14 86 186
rect 118 14 124 186
rect 80 4 124 14
rect 182 186 226 196
rect 182 176 188 186
rect 220 176 226 186
rect 182 24 184 176
rect 224 24 226 176
rect 182 14 188 24
rect 220 14 226 24
rect 182 4 226 14
rect 284 186 328 270
rect 620 435 692 471
rect 620 403 640 435
rect 672 403 692 435
rect 620 367 692 403
rect 620 335 640 367
rect 672 335 692 367
rect 620 299 692 335
rect 620 267 640 299
rect 672 267 692 299
rect 620 231 692 267
rect 620 199 640 231
rect 672 199 692 231
rect 284 14 290 186
rect 322 14 328 186
rect 284 4 328 14
rect 386 186 430 196
rect 386 176 392 186
rect 424 176 430 186
rect 386 24 388 176
rect 428 24 430 176
rect 386 14 392 24
rect 424 14 430 24
rect 386 4 430 14
rect 488 186 532 196
rect 488 176 494 186
rect 526 176 532 186
rect 488 24 490 176
rect 530 24 532 176
rect 488 14 494 24
rect 526 14 532 24
rect -532 -96 -526 -64
rect -494 -96 -488 -64
rect -532 -106 -488 -96
rect -328 -64 -284 -54
rect -328 -96 -322 -64
rect -290 -96 -284 -64
rect -692 -141 -672 -109
rect -640 -141 -620 -109
rect -692 -177 -620 -141
rect -692 -209 -672 -177
rect -640 -209 -620 -177
rect -692 -245 -620 -209
rect -692 -277 -672 -245
rect -640 -277 -620 -245
rect -692 -313 -620 -277
rect -692 -345 -672 -313
rect -640 -345 -620 -313
rect -692 -381 -620 -345
rect -328 -180 -284 -96
rect -328 -220 -326 -180
rect -286 -220 -284 -180
rect -328 -350 -284 -220
rect -124 -64 -80 -54
rect -124 -96 -118 -64
rect -86 -96 -80 -64
rect -124 -300 -80 -96
rect -124 -340 -122 -300
rect -82 -340 -80 -300
rect -124 -350 -80 -340
rect 80 -64 124 -54
rect 80 -96 86 -64
rect 118 -96 124 -64
rect 80 -300 124 -96
rect 80 -340 82 -300
rect 122 -340 124 -300
rect 80 -350 124 -340
rect 284 -64 328 -54
rect 284 -96 290 -64
rect 322 -96 328 -64
rect 284 -180 328 -96
rect 488 -64 532 14
rect 488 -96 494 -64
rect 526 -96 532 -64
rect 488 -106 532 -96
rect 620 163 692 199
rect 620 131 640 163
rect 672 131 692 163
rect 620 95 692 131
rect 620 63 640 95
rect 672 63 692 95
rect 620 27 692 63
rect 620 -5 640 27
rect 672 -5 692 27
rect 620 -41 692 -5
rect 620 -73 640 -41
rect 672 -73 692 -41
rect 284 -220 286 -180
rect 326 -220 328 -180
rect 284 -350 328 -220
rect 620 -109 692 -73
rect 620 -141 640 -109
rect 672 -141 692 -109
rect 620 -177 692 -141
rect 620 -209 640 -177
rect 672 -209 692 -177
rect 620 -245 692 -209
rect 620 -277 640 -245
rect 672 -277 692 -245
rect 620 -313 692 -277
rect 620 -345 640 -313
rect 672 -345 692 -313
rect -692 -413 -672 -381
rect -640 -413 -620 -381
rect -692 -430 -620 -413
rect 620 -381 692 -345
rect 620 -413 640 -381
rect 672 -413 692 -381
rect 620 -430 692 -413
rect -692 -450 692 -430
rect -692 -482 -662 -450
rect -630 -482 -594 -450
rect -562 -482 -526 -450
rect -494 -482 -458 -450
rect -426 -482 -390 -450
rect -358 -482 -322 -450
rect -290 -482 -254 -450
rect -222 -482 -186 -450
rect -154 -482 -118 -450
rect -86 -482 -50 -450
rect -18 -482 18 -450
rect 50 -482 86 -450
rect 118 -482 154 -450
rect 186 -482 222 -450
rect 254 -482 290 -450
rect 322 -482 358 -450
rect 390 -482 426 -450
rect 458 -482 494 -450
rect 526 -482 562 -450
rect 594 -482 630 -450
rect 662 -482 692 -450
rect -692 -502 692 -482
<< via1 >>
rect -326 270 -286 310
rect -530 24 -526 176
rect -526 24 -494 176
rect -494 24 -490 176
rect -428 24 -424 176
rect -424 24 -392 176
rect -392 24 -388 176
rect -122 390 -82 430
rect -224 24 -220 176
rect -220 24 -188 176
rect -188 24 -184 176
rect 82 390 122 430
rect -20 24 -16 176
rect -16 24 16 176
rect 16 24 20 176
rect 286 270 326 310
rect 184 24 188 176
rect 188 24 220 176
rect 220 24 224 176
rect 388 24 392 176
rect 392 24 424 176
rect 424 24 428 176
rect 490 24 494 176
rect 494 24 526 176
rect 526 24 530 176
rect -326 -220 -286 -180
rect -122 -340 -82 -300
rect 82 -340 122 -300
rect 286 -220 326 -180
<< metal2 >>
rect -132 430 132 440
rect -132 390 -122 430
rect -82 390 82 430
rect 122 390 132 430
rect -132 380 132 390
rect -336 310 336 320
rect -336 270 -326 310
rect -286 270 286 310
rect 326 270 336 310
rect -336 260 336 270
rect -540 24 -530 176
rect -490 24 -428 176
rect -388 24 -224 176
rect -184 24 -20 176
rect 20 24 184 176
rect 224 24 388 176
rect 428 24 490 176
rect 530 24 540 176
rect -336 -180 336 -170
rect -336 -220 -326 -180
rect -286 -220 286 -180
rect 326 -220 336 -180
rect -336 -230 336 -220
rect -132 -300 132 -290
rect -132 -340 -122 -300
rect -82 -340 82 -300
rect 122 -340 132 -300
rect -132 -350 132 -340
<< labels >>
rlabel metal2 -51 100 -51 100 0 S
rlabel metal2 0 290 0 290 0 DA
rlabel metal2 0 410 0 410 0 DB
rlabel metal2 0 -200 0 -200 0 GA
rlabel metal2 0 -320 0 -320 0 GB
rlabel metal1 0 -492 0 -492 0 B
<< end >>
