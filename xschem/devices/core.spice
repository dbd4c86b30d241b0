* OTA with its common-mode feedback, the drawn core
.subckt core inp inn outp outn cmfb cmfb_in vbp vbpc vbn vbnc vcmo vbcm p1 p1_b p2 p2_b init vdd vss
*.PININFO inp:I inn:I outp:O outn:O cmfb:O cmfb_in:I vbp:I vbpc:I vbn:I vbnc:I vcmo:I vbcm:I p1:I p1_b:I p2:I p2_b:I init:I vdd:B vss:B
* folded-cascode OTA
Xota inp inn outp outn cmfb_in vbp vbpc vbn vbnc vdd vss ota

* switched-capacitor CMFB
Xcmfb outp outn cmfb vcmo vbcm p1 p1_b p2 p2_b init vdd vss cmfb
.ends
