* Step control, written by python3 -m andelo.steps from its own tables: rewrite it there.
* Corners of a zero-volt source on a bench node outside the IP, so that no long step is
* taken into a DET edge:
*   5 to 6 ms every 10 us, supply and bias turn-on
*   0 to 15 ms every 100 us, power-up, where AOUT swings from rail to rail
Vsteps STEPS 0 PWL(
+ 0 0
+ 0.0001 0
+ 0.0002 0
+ 0.0003 0
+ 0.0004 0
+ 0.0005 0
+ 0.0006 0
+ 0.0007 0
+ 0.0008 0
+ 0.0009 0
+ 0.001 0
+ 0.0011 0
+ 0.0012 0
+ 0.0013 0
+ 0.0014 0
+ 0.0015 0
+ 0.0016 0
+ 0.0017 0
+ 0.0018 0
+ 0.0019 0
+ 0.002 0
+ 0.0021 0
+ 0.0022 0
+ 0.0023 0
+ 0.0024 0
+ 0.0025 0
+ 0.0026 0
+ 0.0027 0
+ 0.0028 0
+ 0.0029 0
+ 0.003 0
+ 0.0031 0
+ 0.0032 0
+ 0.0033 0
+ 0.0034 0
+ 0.0035 0
+ 0.0036 0
+ 0.0037 0
+ 0.0038 0
+ 0.0039 0
+ 0.004 0
+ 0.0041 0
+ 0.0042 0
+ 0.0043 0
+ 0.0044 0
+ 0.0045 0
+ 0.0046 0
+ 0.0047 0
+ 0.0048 0
+ 0.0049 0
+ 0.005 0
+ 0.00501 0
+ 0.00502 0
+ 0.00503 0
+ 0.00504 0
+ 0.00505 0
+ 0.00506 0
+ 0.00507 0
+ 0.00508 0
+ 0.00509 0
+ 0.0051 0
+ 0.00511 0
+ 0.00512 0
+ 0.00513 0
+ 0.00514 0
+ 0.00515 0
+ 0.00516 0
+ 0.00517 0
+ 0.00518 0
+ 0.00519 0
+ 0.0052 0
+ 0.00521 0
+ 0.00522 0
+ 0.00523 0
+ 0.00524 0
+ 0.00525 0
+ 0.00526 0
+ 0.00527 0
+ 0.00528 0
+ 0.00529 0
+ 0.0053 0
+ 0.00531 0
+ 0.00532 0
+ 0.00533 0
+ 0.00534 0
+ 0.00535 0
+ 0.00536 0
+ 0.00537 0
+ 0.00538 0
+ 0.00539 0
+ 0.0054 0
+ 0.00541 0
+ 0.00542 0
+ 0.00543 0
+ 0.00544 0
+ 0.00545 0
+ 0.00546 0
+ 0.00547 0
+ 0.00548 0
+ 0.00549 0
+ 0.0055 0
+ 0.00551 0
+ 0.00552 0
+ 0.00553 0
+ 0.00554 0
+ 0.00555 0
+ 0.00556 0
+ 0.00557 0
+ 0.00558 0
+ 0.00559 0
+ 0.0056 0
+ 0.00561 0
+ 0.00562 0
+ 0.00563 0
+ 0.00564 0
+ 0.00565 0
+ 0.00566 0
+ 0.00567 0
+ 0.00568 0
+ 0.00569 0
+ 0.0057 0
+ 0.00571 0
+ 0.00572 0
+ 0.00573 0
+ 0.00574 0
+ 0.00575 0
+ 0.00576 0
+ 0.00577 0
+ 0.00578 0
+ 0.00579 0
+ 0.0058 0
+ 0.00581 0
+ 0.00582 0
+ 0.00583 0
+ 0.00584 0
+ 0.00585 0
+ 0.00586 0
+ 0.00587 0
+ 0.00588 0
+ 0.00589 0
+ 0.0059 0
+ 0.00591 0
+ 0.00592 0
+ 0.00593 0
+ 0.00594 0
+ 0.00595 0
+ 0.00596 0
+ 0.00597 0
+ 0.00598 0
+ 0.00599 0
+ 0.006 0
+ 0.0061 0
+ 0.0062 0
+ 0.0063 0
+ 0.0064 0
+ 0.0065 0
+ 0.0066 0
+ 0.0067 0
+ 0.0068 0
+ 0.0069 0
+ 0.007 0
+ 0.0071 0
+ 0.0072 0
+ 0.0073 0
+ 0.0074 0
+ 0.0075 0
+ 0.0076 0
+ 0.0077 0
+ 0.0078 0
+ 0.0079 0
+ 0.008 0
+ 0.0081 0
+ 0.0082 0
+ 0.0083 0
+ 0.0084 0
+ 0.0085 0
+ 0.0086 0
+ 0.0087 0
+ 0.0088 0
+ 0.0089 0
+ 0.009 0
+ 0.0091 0
+ 0.0092 0
+ 0.0093 0
+ 0.0094 0
+ 0.0095 0
+ 0.0096 0
+ 0.0097 0
+ 0.0098 0
+ 0.0099 0
+ 0.01 0
+ 0.0101 0
+ 0.0102 0
+ 0.0103 0
+ 0.0104 0
+ 0.0105 0
+ 0.0106 0
+ 0.0107 0
+ 0.0108 0
+ 0.0109 0
+ 0.011 0
+ 0.0111 0
+ 0.0112 0
+ 0.0113 0
+ 0.0114 0
+ 0.0115 0
+ 0.0116 0
+ 0.0117 0
+ 0.0118 0
+ 0.0119 0
+ 0.012 0
+ 0.0121 0
+ 0.0122 0
+ 0.0123 0
+ 0.0124 0
+ 0.0125 0
+ 0.0126 0
+ 0.0127 0
+ 0.0128 0
+ 0.0129 0
+ 0.013 0
+ 0.0131 0
+ 0.0132 0
+ 0.0133 0
+ 0.0134 0
+ 0.0135 0
+ 0.0136 0
+ 0.0137 0
+ 0.0138 0
+ 0.0139 0
+ 0.014 0
+ 0.0141 0
+ 0.0142 0
+ 0.0143 0
+ 0.0144 0
+ 0.0145 0
+ 0.0146 0
+ 0.0147 0
+ 0.0148 0
+ 0.0149 0
+ 0.015 0)
Rsteps STEPS 0 1meg

* The run's time for CI's sum per bench. This ngspice has no getrusage, so it prints elapsed time.
* The deck includes this file after its own .control, so that this one runs last.
.control
rusage totalcputime
.endc
