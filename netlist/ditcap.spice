* Ditcap: the converter above its leaf cells

.subckt ditcap VDDA VSSA VDDD VSSD VREF IREF CX_DRV CX_SNS PD REF DRV BOT SINK
+ OTRIM9 OTRIM8 OTRIM7 OTRIM6 OTRIM5 OTRIM4 OTRIM3 OTRIM2 OTRIM1 OTRIM0
+ GTRIM4 GTRIM3 GTRIM2 GTRIM1 GTRIM0 CMP

* reference buffer, loop closed here so a bench can open it
xbuf VDDA VSSA VREF VREFB VREFB IBBUF PDA PDAB buf

* comparator: the sense pad against VREFB
xcmp VDDA VSSA CX_SNS VREFB CMP IBCMP PDA PDAB cmp

* discharge sink and the bias of buf and cmp
xsink VDDA VSSA IREF SINKO IBBUF IBCMP GTRIM4 GTRIM3 GTRIM2 GTRIM1 GTRIM0 PDA PDAB sink

* switches, level shifters, break-before-make
xsw VDDA VSSA VDDD VSSD VREFB CX_SNS CX_DRV SINKO PD REF DRV BOT SINK PDA PDAB DN DPB sw

* reference array with the offset trim
xarr VDDA VSSA CX_SNS VREFB DN DPB OTRIM9 OTRIM8 OTRIM7 OTRIM6 OTRIM5 OTRIM4 OTRIM3 OTRIM2 OTRIM1 OTRIM0 refarr

* estimated wire loads between the blocks
xwrefb VREFB VSSA cparasitic c=120f
xwsns CX_SNS VSSA cparasitic c=80f
xwdrv CX_DRV VSSA cparasitic c=60f
xwsink SINKO VSSA cparasitic c=20f
xwcmp CMP VSSA cparasitic c=15f
.ends ditcap
