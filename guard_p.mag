magic
tech ihp-sg13g2
timestamp 1798191063
<< checkpaint >>
rect -1000 -1000 1000 1000
<< psubdiff >>
rect -36 1026 1036 1036
rect -36 1010 -18 1026
rect -2 1010 16 1026
rect 32 1010 50 1026
rect 66 1010 84 1026
rect 100 1010 118 1026
rect 134 1010 152 1026
rect 168 1010 186 1026
rect 202 1010 220 1026
rect 236 1010 254 1026
rect 270 1010 288 1026
rect 304 1010 322 1026
rect 338 1010 356 1026
rect 372 1010 390 1026
rect 406 1010 424 1026
rect 440 1010 458 1026
rect 474 1010 492 1026
rect 508 1010 526 1026
rect 542 1010 560 1026
rect 576 1010 594 1026
rect 610 1010 628 1026
rect 644 1010 662 1026
rect 678 1010 696 1026
rect 712 1010 730 1026
rect 746 1010 764 1026
rect 780 1010 798 1026
rect 814 1010 832 1026
rect 848 1010 866 1026
rect 882 1010 900 1026
rect 916 1010 934 1026
rect 950 1010 968 1026
rect 984 1010 1002 1026
rect 1018 1010 1036 1026
rect -36 1000 1036 1010
rect -36 984 0 1000
rect -36 968 -26 984
rect -10 968 0 984
rect -36 950 0 968
rect -36 934 -26 950
rect -10 934 0 950
rect -36 916 0 934
rect -36 900 -26 916
rect -10 900 0 916
rect -36 882 0 900
rect -36 866 -26 882
rect -10 866 0 882
rect -36 848 0 866
rect -36 832 -26 848
rect -10 832 0 848
rect -36 814 0 832
rect -36 798 -26 814
rect -10 798 0 814
rect -36 780 0 798
rect -36 764 -26 780
rect -10 764 0 780
rect -36 746 0 764
rect -36 730 -26 746
rect -10 730 0 746
rect -36 712 0 730
rect -36 696 -26 712
rect -10 696 0 712
rect -36 678 0 696
rect -36 662 -26 678
rect -10 662 0 678
rect -36 644 0 662
rect -36 628 -26 644
rect -10 628 0 644
rect -36 610 0 628
rect -36 594 -26 610
rect -10 594 0 610
rect -36 576 0 594
rect -36 560 -26 576
rect -10 560 0 576
rect -36 542 0 560
rect -36 526 -26 542
rect -10 526 0 542
rect -36 508 0 526
rect -36 492 -26 508
rect -10 492 0 508
rect -36 474 0 492
rect -36 458 -26 474
rect -10 458 0 474
rect -36 440 0 458
rect -36 424 -26 440
rect -10 424 0 440
rect -36 406 0 424
rect -36 390 -26 406
rect -10 390 0 406
rect -36 372 0 390
rect -36 356 -26 372
rect -10 356 0 372
rect -36 338 0 356
rect -36 322 -26 338
rect -10 322 0 338
rect -36 304 0 322
rect -36 288 -26 304
rect -10 288 0 304
rect -36 270 0 288
rect -36 254 -26 270
rect -10 254 0 270
rect -36 236 0 254
rect -36 220 -26 236
rect -10 220 0 236
rect -36 202 0 220
rect -36 186 -26 202
rect -10 186 0 202
rect -36 168 0 186
rect -36 152 -26 168
rect -10 152 0 168
rect -36 134 0 152
rect -36 118 -26 134
rect -10 118 0 134
rect -36 100 0 118
rect -36 84 -26 100
rect -10 84 0 100
rect -36 66 0 84
rect -36 50 -26 66
rect -10 50 0 66
rect -36 32 0 50
rect -36 16 -26 32
rect -10 16 0 32
rect -36 0 0 16
rect 1000 984 1036 1000
rect 1000 968 1010 984
rect 1026 968 1036 984
rect 1000 950 1036 968
rect 1000 934 1010 950
rect 1026 934 1036 950
rect 1000 916 1036 934
rect 1000 900 1010 916
rect 1026 900 1036 916
rect 1000 882 1036 900
rect 1000 866 1010 882
rect 1026 866 1036 882
rect 1000 848 1036 866
rect 1000 832 1010 848
rect 1026 832 1036 848
rect 1000 814 1036 832
rect 1000 798 1010 814
rect 1026 798 1036 814
rect 1000 780 1036 798
rect 1000 764 1010 780
rect 1026 764 1036 780
rect 1000 746 1036 764
rect 1000 730 1010 746
rect 1026 730 1036 746
rect 1000 712 1036 730
rect 1000 696 1010 712
rect 1026 696 1036 712
rect 1000 678 1036 696
rect 1000 662 1010 678
rect 1026 662 1036 678
rect 1000 644 1036 662
rect 1000 628 1010 644
rect 1026 628 1036 644
rect 1000 610 1036 628
rect 1000 594 1010 610
rect 1026 594 1036 610
rect 1000 576 1036 594
rect 1000 560 1010 576
rect 1026 560 1036 576
rect 1000 542 1036 560
rect 1000 526 1010 542
rect 1026 526 1036 542
rect 1000 508 1036 526
rect 1000 492 1010 508
rect 1026 492 1036 508
rect 1000 474 1036 492
rect 1000 458 1010 474
rect 1026 458 1036 474
rect 1000 440 1036 458
rect 1000 424 1010 440
rect 1026 424 1036 440
rect 1000 406 1036 424
rect 1000 390 1010 406
rect 1026 390 1036 406
rect 1000 372 1036 390
rect 1000 356 1010 372
rect 1026 356 1036 372
rect 1000 338 1036 356
rect 1000 322 1010 338
rect 1026 322 1036 338
rect 1000 304 1036 322
rect 1000 288 1010 304
rect 1026 288 1036 304
rect 1000 270 1036 288
rect 1000 254 1010 270
rect 1026 254 1036 270
rect 1000 236 1036 254
rect 1000 220 1010 236
rect 1026 220 1036 236
rect 1000 202 1036 220
rect 1000 186 1010 202
rect 1026 186 1036 202
rect 1000 168 1036 186
rect 1000 152 1010 168
rect 1026 152 1036 168
rect 1000 134 1036 152
rect 1000 118 1010 134
rect 1026 118 1036 134
rect 1000 100 1036 118
rect 1000 84 1010 100
rect 1026 84 1036 100
rect 1000 66 1036 84
rect 1000 50 1010 66
rect 1026 50 1036 66
rect 1000 32 1036 50
rect 1000 16 1010 32
rect 1026 16 1036 32
rect 1000 0 1036 16
rect -36 -10 1036 0
rect -36 -26 -18 -10
rect -2 -26 16 -10
rect 32 -26 50 -10
rect 66 -26 84 -10
rect 100 -26 118 -10
rect 134 -26 152 -10
rect 168 -26 186 -10
rect 202 -26 220 -10
rect 236 -26 254 -10
rect 270 -26 288 -10
rect 304 -26 322 -10
rect 338 -26 356 -10
rect 372 -26 390 -10
rect 406 -26 424 -10
rect 440 -26 458 -10
rect 474 -26 492 -10
rect 508 -26 526 -10
rect 542 -26 560 -10
rect 576 -26 594 -10
rect 610 -26 628 -10
rect 644 -26 662 -10
rect 678 -26 696 -10
rect 712 -26 730 -10
rect 746 -26 764 -10
rect 780 -26 798 -10
rect 814 -26 832 -10
rect 848 -26 866 -10
rect 882 -26 900 -10
rect 916 -26 934 -10
rect 950 -26 968 -10
rect 984 -26 1002 -10
rect 1018 -26 1036 -10
rect -36 -36 1036 -26
<< psubdiffcont >>
rect -18 1010 -2 1026
rect 16 1010 32 1026
rect 50 1010 66 1026
rect 84 1010 100 1026
rect 118 1010 134 1026
rect 152 1010 168 1026
rect 186 1010 202 1026
rect 220 1010 236 1026
rect 254 1010 270 1026
rect 288 1010 304 1026
rect 322 1010 338 1026
rect 356 1010 372 1026
rect 390 1010 406 1026
rect 424 1010 440 1026
rect 458 1010 474 1026
rect 492 1010 508 1026
rect 526 1010 542 1026
rect 560 1010 576 1026
rect 594 1010 610 1026
rect 628 1010 644 1026
rect 662 1010 678 1026
rect 696 1010 712 1026
rect 730 1010 746 1026
rect 764 1010 780 1026
rect 798 1010 814 1026
rect 832 1010 848 1026
rect 866 1010 882 1026
rect 900 1010 916 1026
rect 934 1010 950 1026
rect 968 1010 984 1026
rect 1002 1010 1018 1026
rect -26 968 -10 984
rect -26 934 -10 950
rect -26 900 -10 916
rect -26 866 -10 882
rect -26 832 -10 848
rect -26 798 -10 814
rect -26 764 -10 780
rect -26 730 -10 746
rect -26 696 -10 712
rect -26 662 -10 678
rect -26 628 -10 644
rect -26 594 -10 610
rect -26 560 -10 576
rect -26 526 -10 542
rect -26 492 -10 508
rect -26 458 -10 474
rect -26 424 -10 440
rect -26 390 -10 406
rect -26 356 -10 372
rect -26 322 -10 338
rect -26 288 -10 304
rect -26 254 -10 270
rect -26 220 -10 236
rect -26 186 -10 202
rect -26 152 -10 168
rect -26 118 -10 134
rect -26 84 -10 100
rect -26 50 -10 66
rect -26 16 -10 32
rect 1010 968 1026 984
rect 1010 934 1026 950
rect 1010 900 1026 916
rect 1010 866 1026 882
rect 1010 832 1026 848
rect 1010 798 1026 814
rect 1010 764 1026 780
rect 1010 730 1026 746
rect 1010 696 1026 712
rect 1010 662 1026 678
rect 1010 628 1026 644
rect 1010 594 1026 610
rect 1010 560 1026 576
rect 1010 526 1026 542
rect 1010 492 1026 508
rect 1010 458 1026 474
rect 1010 424 1026 440
rect 1010 390 1026 406
rect 1010 356 1026 372
rect 1010 322 1026 338
rect 1010 288 1026 304
rect 1010 254 1026 270
rect 1010 220 1026 236
rect 1010 186 1026 202
rect 1010 152 1026 168
rect 1010 118 1026 134
rect 1010 84 1026 100
rect 1010 50 1026 66
rect 1010 16 1026 32
rect -18 -26 -2 -10
rect 16 -26 32 -10
rect 50 -26 66 -10
rect 84 -26 100 -10
rect 118 -26 134 -10
rect 152 -26 168 -10
rect 186 -26 202 -10
rect 220 -26 236 -10
rect 254 -26 270 -10
rect 288 -26 304 -10
rect 322 -26 338 -10
rect 356 -26 372 -10
rect 390 -26 406 -10
rect 424 -26 440 -10
rect 458 -26 474 -10
rect 492 -26 508 -10
rect 526 -26 542 -10
rect 560 -26 576 -10
rect 594 -26 610 -10
rect 628 -26 644 -10
rect 662 -26 678 -10
rect 696 -26 712 -10
rect 730 -26 746 -10
rect 764 -26 780 -10
rect 798 -26 814 -10
rect 832 -26 848 -10
rect 866 -26 882 -10
rect 900 -26 916 -10
rect 934 -26 950 -10
rect 968 -26 984 -10
rect 1002 -26 1018 -10
<< metal1 >>
rect -36 1026 1036 1036
rect -36 1010 -18 1026
rect -2 1010 16 1026
rect 32 1010 50 1026
rect 66 1010 84 1026
rect 100 1010 118 1026
rect 134 1010 152 1026
rect 168 1010 186 1026
rect 202 1010 220 1026
rect 236 1010 254 1026
rect 270 1010 288 1026
rect 304 1010 322 1026
rect 338 1010 356 1026
rect 372 1010 390 1026
rect 406 1010 424 1026
rect 440 1010 458 1026
rect 474 1010 492 1026
rect 508 1010 526 1026
rect 542 1010 560 1026
rect 576 1010 594 1026
rect 610 1010 628 1026
rect 644 1010 662 1026
rect 678 1010 696 1026
rect 712 1010 730 1026
rect 746 1010 764 1026
rect 780 1010 798 1026
rect 814 1010 832 1026
rect 848 1010 866 1026
rect 882 1010 900 1026
rect 916 1010 934 1026
rect 950 1010 968 1026
rect 984 1010 1002 1026
rect 1018 1010 1036 1026
rect -36 1000 1036 1010
rect -36 984 0 1000
rect -36 968 -26 984
rect -10 968 0 984
rect -36 950 0 968
rect -36 934 -26 950
rect -10 934 0 950
rect -36 916 0 934
rect -36 900 -26 916
rect -10 900 0 916
rect -36 882 0 900
rect -36 866 -26 882
rect -10 866 0 882
rect -36 848 0 866
rect -36 832 -26 848
rect -10 832 0 848
rect -36 814 0 832
rect -36 798 -26 814
rect -10 798 0 814
rect -36 780 0 798
rect -36 764 -26 780
rect -10 764 0 780
rect -36 746 0 764
rect -36 730 -26 746
rect -10 730 0 746
rect -36 712 0 730
rect -36 696 -26 712
rect -10 696 0 712
rect -36 678 0 696
rect -36 662 -26 678
rect -10 662 0 678
rect -36 644 0 662
rect -36 628 -26 644
rect -10 628 0 644
rect -36 610 0 628
rect -36 594 -26 610
rect -10 594 0 610
rect -36 576 0 594
rect -36 560 -26 576
rect -10 560 0 576
rect -36 542 0 560
rect -36 526 -26 542
rect -10 526 0 542
rect -36 508 0 526
rect -36 492 -26 508
rect -10 492 0 508
rect -36 474 0 492
rect -36 458 -26 474
rect -10 458 0 474
rect -36 440 0 458
rect -36 424 -26 440
rect -10 424 0 440
rect -36 406 0 424
rect -36 390 -26 406
rect -10 390 0 406
rect -36 372 0 390
rect -36 356 -26 372
rect -10 356 0 372
rect -36 338 0 356
rect -36 322 -26 338
rect -10 322 0 338
rect -36 304 0 322
rect -36 288 -26 304
rect -10 288 0 304
rect -36 270 0 288
rect -36 254 -26 270
rect -10 254 0 270
rect -36 236 0 254
rect -36 220 -26 236
rect -10 220 0 236
rect -36 202 0 220
rect -36 186 -26 202
rect -10 186 0 202
rect -36 168 0 186
rect -36 152 -26 168
rect -10 152 0 168
rect -36 134 0 152
rect -36 118 -26 134
rect -10 118 0 134
rect -36 100 0 118
rect -36 84 -26 100
rect -10 84 0 100
rect -36 66 0 84
rect -36 50 -26 66
rect -10 50 0 66
rect -36 32 0 50
rect -36 16 -26 32
rect -10 16 0 32
rect -36 0 0 16
rect 1000 984 1036 1000
rect 1000 968 1010 984
rect 1026 968 1036 984
rect 1000 950 1036 968
rect 1000 934 1010 950
rect 1026 934 1036 950
rect 1000 916 1036 934
rect 1000 900 1010 916
rect 1026 900 1036 916
rect 1000 882 1036 900
rect 1000 866 1010 882
rect 1026 866 1036 882
rect 1000 848 1036 866
rect 1000 832 1010 848
rect 1026 832 1036 848
rect 1000 814 1036 832
rect 1000 798 1010 814
rect 1026 798 1036 814
rect 1000 780 1036 798
rect 1000 764 1010 780
rect 1026 764 1036 780
rect 1000 746 1036 764
rect 1000 730 1010 746
rect 1026 730 1036 746
rect 1000 712 1036 730
rect 1000 696 1010 712
rect 1026 696 1036 712
rect 1000 678 1036 696
rect 1000 662 1010 678
rect 1026 662 1036 678
rect 1000 644 1036 662
rect 1000 628 1010 644
rect 1026 628 1036 644
rect 1000 610 1036 628
rect 1000 594 1010 610
rect 1026 594 1036 610
rect 1000 576 1036 594
rect 1000 560 1010 576
rect 1026 560 1036 576
rect 1000 542 1036 560
rect 1000 526 1010 542
rect 1026 526 1036 542
rect 1000 508 1036 526
rect 1000 492 1010 508
rect 1026 492 1036 508
rect 1000 474 1036 492
rect 1000 458 1010 474
rect 1026 458 1036 474
rect 1000 440 1036 458
rect 1000 424 1010 440
rect 1026 424 1036 440
rect 1000 406 1036 424
rect 1000 390 1010 406
rect 1026 390 1036 406
rect 1000 372 1036 390
rect 1000 356 1010 372
rect 1026 356 1036 372
rect 1000 338 1036 356
rect 1000 322 1010 338
rect 1026 322 1036 338
rect 1000 304 1036 322
rect 1000 288 1010 304
rect 1026 288 1036 304
rect 1000 270 1036 288
rect 1000 254 1010 270
rect 1026 254 1036 270
rect 1000 236 1036 254
rect 1000 220 1010 236
rect 1026 220 1036 236
rect 1000 202 1036 220
rect 1000 186 1010 202
rect 1026 186 1036 202
rect 1000 168 1036 186
rect 1000 152 1010 168
rect 1026 152 1036 168
rect 1000 134 1036 152
rect 1000 118 1010 134
rect 1026 118 1036 134
rect 1000 100 1036 118
rect 1000 84 1010 100
rect 1026 84 1036 100
rect 1000 66 1036 84
rect 1000 50 1010 66
rect 1026 50 1036 66
rect 1000 32 1036 50
rect 1000 16 1010 32
rect 1026 16 1036 32
rect 1000 0 1036 16
rect -36 -10 1036 0
rect -36 -26 -18 -10
rect -2 -26 16 -10
rect 32 -26 50 -10
rect 66 -26 84 -10
rect 100 -26 118 -10
rect 134 -26 152 -10
rect 168 -26 186 -10
rect 202 -26 220 -10
rect 236 -26 254 -10
rect 270 -26 288 -10
rect 304 -26 322 -10
rect 338 -26 356 -10
rect 372 -26 390 -10
rect 406 -26 424 -10
rect 440 -26 458 -10
rect 474 -26 492 -10
rect 508 -26 526 -10
rect 542 -26 560 -10
rect 576 -26 594 -10
rect 610 -26 628 -10
rect 644 -26 662 -10
rect 678 -26 696 -10
rect 712 -26 730 -10
rect 746 -26 764 -10
rect 780 -26 798 -10
rect 814 -26 832 -10
rect 848 -26 866 -10
rect 882 -26 900 -10
rect 916 -26 934 -10
rect 950 -26 968 -10
rect 984 -26 1002 -10
rect 1018 -26 1036 -10
rect -36 -36 1036 -26
<< labels >>
rlabel metal1 500 -31 500 -31 0 B
<< end >>
