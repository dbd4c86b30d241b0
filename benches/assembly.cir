* the assembly's blocks but the phase drivers, with probes at the OTA inputs, at the CMFB
* node and in the vcmi buffer's loop (params: vdd vcm)

Xbias iref vbp vbpc vbn vbnc vbcm vcmi vdd 0 0 bias
Xvcmi iref vbp vcmi vcmi_cs vcmi_cs_in vdd 0 0 vcmibuf
Xswip vip bp_p p1d p1d_b vdd 0 bootsw
Xswin vin bp_n p1d p1d_b vdd 0 bootsw
Xswfp outp bp_p p2 p2_b vdd 0 bootsw
Xswfn outn bp_n p2 p2_b vdd 0 bootsw
Xsampler bp_p bp_n xp xn outp outn vcmi p1e p1e_b p1 p1_b vdd 0 sampler
Xcore xn_ota xp_ota outp outn cmfb cmfb_ota vbp vbpc vbn vbnc vcmref vbcm p1 p1_b p2 p2_b init vdd 0 core

* series voltage and shunt current probes (Middlebrook's double injection)
Vprobe_p xp_ota xp dc 0 ac 0
Vprobe_n xn_ota xn dc 0 ac 0
Vprobe_c cmfb_ota cmfb dc 0 ac 0
Iprobe_p 0 xp_ota dc 0 ac 0
Iprobe_n 0 xn_ota dc 0 ac 0
Iprobe_c 0 cmfb_ota dc 0 ac 0
Vprobe_v vcmi_cs_in vcmi_cs dc 0 ac 0
Iprobe_v 0 vcmi_cs_in dc 0 ac 0

* supply, reference, inputs at the common mode, ADC load
Vdd vdd 0 {vdd}
Iref 0 iref 10u
Rirefp iref 0 100Meg
Rsp vips vip 1k
Rsn vins vin 1k
Vcmref vcmrefs 0 0.8
Rcmref vcmrefs vcmref 1k
Vip vips 0 {vcm}
Vin vins 0 {vcm}
Cadcp outp 0 2p
Cadcn outn 0 2p
