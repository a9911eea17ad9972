* Ditcap: the converter above its leaf cells

.subckt ditcap VDDA VSSA VDDD VSSD VREF IREF CX_DRV CX_SNS CX2_DRV CX2_SNS PD REF DRV BOT SINK
+ SEL HOLD BOTR OTRIM9 OTRIM8 OTRIM7 OTRIM6 OTRIM5 OTRIM4 OTRIM3 OTRIM2 OTRIM1 OTRIM0
+ GTRIM4 GTRIM3 GTRIM2 GTRIM1 GTRIM0 CMP

* reference buffer, loop closed here so a bench can open it
xbuf VDDA VSSA VREF VREFB VREFB IBBUF PDA PDAB buf

* comparator: the sense node against VREFB
xcmp VDDA VSSA SNS VREFB CMP IBCMP PDA PDAB cmp

* discharge sink and the bias of buf and cmp
xsink VDDA VSSA IREF SINKO IBBUF IBCMP GTRIM4 GTRIM3 GTRIM2 GTRIM1 GTRIM0 PDA PDAB sink

* switches, level shifters, break-before-make; the drive output is the drive bus DRVBUS
xsw VDDA VSSA VDDD VSSD VREFB SNS DRVBUS SINKO PD REF DRV BOT SINK PDA PDAB DN DPB sw

* input select: each sense pad to SNS or held at VREFB, the drive bus to the selected drive
* plate, the other plate held at VREFB, and the reference bank's driver lines
xinsel VDDA VSSA VDDD VSSD VREFB SNS CX_SNS CX2_SNS DRVBUS CX_DRV CX2_DRV SEL HOLD BOTR DNR DPBR insel

* reference array with the offset trim and the reference bank
xarr VDDA VSSA SNS VREFB DN DPB DNR DPBR OTRIM9 OTRIM8 OTRIM7 OTRIM6 OTRIM5 OTRIM4 OTRIM3 OTRIM2 OTRIM1 OTRIM0 refarr

* estimated wire loads between the blocks: SNS joins cmp, sw, refarr and insel (about 400 um of
* Metal2 as before); each pad reaches insel on about 150 um; each drive plate leaves insel on the
* route the drive pad had; the bus from sw to insel is short; DNR and DPBR cross to the array
xwrefb VREFB VSSA cparasitic c=120f
xwsns SNS VSSA cparasitic c=80f
xwpad1 CX_SNS VSSA cparasitic c=30f
xwpad2 CX2_SNS VSSA cparasitic c=30f
xwdrv CX_DRV VSSA cparasitic c=60f
xwdrv2 CX2_DRV VSSA cparasitic c=60f
xwbus DRVBUS VSSA cparasitic c=20f
xwdnr DNR VSSA cparasitic c=20f
xwdpbr DPBR VSSA cparasitic c=20f
xwsink SINKO VSSA cparasitic c=20f
xwcmp CMP VSSA cparasitic c=15f
.ends ditcap
