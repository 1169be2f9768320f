divider start bench: div_tspc from eight initial states at each modulus, without reset
.include ../build/div_tspc.spice

.param fclk=1g half={vdd/2}
.csparam period={1/fclk} half={half}

Vsupply vdd12 0 {vdd}
Vhalf mid 0 {half}
Vclock clock 0 pulse(0 {vdd} 0.2n 30p 30p {0.5/fclk-30p} {1/fclk})

* N = 16, state 0
XMa16_0 ck16_0 clock 0 0 sg13_lv_nmos w=1u l=0.13u
XMb16_0 ck16_0 clock vdd12 vdd12 sg13_lv_pmos w=2u l=0.13u
XMc16_0 clk16_0 ck16_0 0 0 sg13_lv_nmos w=2u l=0.13u
XMd16_0 clk16_0 ck16_0 vdd12 vdd12 sg13_lv_pmos w=4u l=0.13u
X16_0 vdd12 0 clk16_0 0 0 fb16_0 div_tspc
XMe16_0 o16_0 fb16_0 0 0 sg13_lv_nmos w=0.74u l=0.13u
XMf16_0 o16_0 fb16_0 vdd12 vdd12 sg13_lv_pmos w=1.12u l=0.13u
XMg16_0 o16_0 fb16_0 0 0 sg13_lv_nmos w=0.74u l=0.13u
XMh16_0 o16_0 fb16_0 vdd12 vdd12 sg13_lv_pmos w=1.12u l=0.13u
C16_0 fb16_0 0 5f
.ic v(x16_0.div1_b)={vdd} v(x16_0.div2_b)={vdd} v(x16_0.div3_b)={vdd} v(x16_0.mod1)=0 v(x16_0.mod2)=0 v(x16_0.mod3)=0
* state 1
XMa16_1 ck16_1 clock 0 0 sg13_lv_nmos w=1u l=0.13u
XMb16_1 ck16_1 clock vdd12 vdd12 sg13_lv_pmos w=2u l=0.13u
XMc16_1 clk16_1 ck16_1 0 0 sg13_lv_nmos w=2u l=0.13u
XMd16_1 clk16_1 ck16_1 vdd12 vdd12 sg13_lv_pmos w=4u l=0.13u
X16_1 vdd12 0 clk16_1 0 0 fb16_1 div_tspc
XMe16_1 o16_1 fb16_1 0 0 sg13_lv_nmos w=0.74u l=0.13u
XMf16_1 o16_1 fb16_1 vdd12 vdd12 sg13_lv_pmos w=1.12u l=0.13u
XMg16_1 o16_1 fb16_1 0 0 sg13_lv_nmos w=0.74u l=0.13u
XMh16_1 o16_1 fb16_1 vdd12 vdd12 sg13_lv_pmos w=1.12u l=0.13u
C16_1 fb16_1 0 5f
.ic v(x16_1.div1_b)={vdd} v(x16_1.div2_b)={vdd} v(x16_1.div3_b)={vdd} v(x16_1.mod1)={vdd} v(x16_1.mod2)={vdd} v(x16_1.mod3)={vdd}
* state 2
XMa16_2 ck16_2 clock 0 0 sg13_lv_nmos w=1u l=0.13u
XMb16_2 ck16_2 clock vdd12 vdd12 sg13_lv_pmos w=2u l=0.13u
XMc16_2 clk16_2 ck16_2 0 0 sg13_lv_nmos w=2u l=0.13u
XMd16_2 clk16_2 ck16_2 vdd12 vdd12 sg13_lv_pmos w=4u l=0.13u
X16_2 vdd12 0 clk16_2 0 0 fb16_2 div_tspc
XMe16_2 o16_2 fb16_2 0 0 sg13_lv_nmos w=0.74u l=0.13u
XMf16_2 o16_2 fb16_2 vdd12 vdd12 sg13_lv_pmos w=1.12u l=0.13u
XMg16_2 o16_2 fb16_2 0 0 sg13_lv_nmos w=0.74u l=0.13u
XMh16_2 o16_2 fb16_2 vdd12 vdd12 sg13_lv_pmos w=1.12u l=0.13u
C16_2 fb16_2 0 5f
.ic v(x16_2.div1_b)={vdd} v(x16_2.div2_b)=0 v(x16_2.div3_b)=0 v(x16_2.mod1)=0 v(x16_2.mod2)=0 v(x16_2.mod3)={vdd}
* state 3
XMa16_3 ck16_3 clock 0 0 sg13_lv_nmos w=1u l=0.13u
XMb16_3 ck16_3 clock vdd12 vdd12 sg13_lv_pmos w=2u l=0.13u
XMc16_3 clk16_3 ck16_3 0 0 sg13_lv_nmos w=2u l=0.13u
XMd16_3 clk16_3 ck16_3 vdd12 vdd12 sg13_lv_pmos w=4u l=0.13u
X16_3 vdd12 0 clk16_3 0 0 fb16_3 div_tspc
XMe16_3 o16_3 fb16_3 0 0 sg13_lv_nmos w=0.74u l=0.13u
XMf16_3 o16_3 fb16_3 vdd12 vdd12 sg13_lv_pmos w=1.12u l=0.13u
XMg16_3 o16_3 fb16_3 0 0 sg13_lv_nmos w=0.74u l=0.13u
XMh16_3 o16_3 fb16_3 vdd12 vdd12 sg13_lv_pmos w=1.12u l=0.13u
C16_3 fb16_3 0 5f
.ic v(x16_3.div1_b)={vdd} v(x16_3.div2_b)=0 v(x16_3.div3_b)=0 v(x16_3.mod1)={vdd} v(x16_3.mod2)={vdd} v(x16_3.mod3)=0
* state 4
XMa16_4 ck16_4 clock 0 0 sg13_lv_nmos w=1u l=0.13u
XMb16_4 ck16_4 clock vdd12 vdd12 sg13_lv_pmos w=2u l=0.13u
XMc16_4 clk16_4 ck16_4 0 0 sg13_lv_nmos w=2u l=0.13u
XMd16_4 clk16_4 ck16_4 vdd12 vdd12 sg13_lv_pmos w=4u l=0.13u
X16_4 vdd12 0 clk16_4 0 0 fb16_4 div_tspc
XMe16_4 o16_4 fb16_4 0 0 sg13_lv_nmos w=0.74u l=0.13u
XMf16_4 o16_4 fb16_4 vdd12 vdd12 sg13_lv_pmos w=1.12u l=0.13u
XMg16_4 o16_4 fb16_4 0 0 sg13_lv_nmos w=0.74u l=0.13u
XMh16_4 o16_4 fb16_4 vdd12 vdd12 sg13_lv_pmos w=1.12u l=0.13u
C16_4 fb16_4 0 5f
.ic v(x16_4.div1_b)=0 v(x16_4.div2_b)={vdd} v(x16_4.div3_b)=0 v(x16_4.mod1)=0 v(x16_4.mod2)={vdd} v(x16_4.mod3)=0
* state 5
XMa16_5 ck16_5 clock 0 0 sg13_lv_nmos w=1u l=0.13u
XMb16_5 ck16_5 clock vdd12 vdd12 sg13_lv_pmos w=2u l=0.13u
XMc16_5 clk16_5 ck16_5 0 0 sg13_lv_nmos w=2u l=0.13u
XMd16_5 clk16_5 ck16_5 vdd12 vdd12 sg13_lv_pmos w=4u l=0.13u
X16_5 vdd12 0 clk16_5 0 0 fb16_5 div_tspc
XMe16_5 o16_5 fb16_5 0 0 sg13_lv_nmos w=0.74u l=0.13u
XMf16_5 o16_5 fb16_5 vdd12 vdd12 sg13_lv_pmos w=1.12u l=0.13u
XMg16_5 o16_5 fb16_5 0 0 sg13_lv_nmos w=0.74u l=0.13u
XMh16_5 o16_5 fb16_5 vdd12 vdd12 sg13_lv_pmos w=1.12u l=0.13u
C16_5 fb16_5 0 5f
.ic v(x16_5.div1_b)=0 v(x16_5.div2_b)={vdd} v(x16_5.div3_b)=0 v(x16_5.mod1)={vdd} v(x16_5.mod2)=0 v(x16_5.mod3)={vdd}
* state 6
XMa16_6 ck16_6 clock 0 0 sg13_lv_nmos w=1u l=0.13u
XMb16_6 ck16_6 clock vdd12 vdd12 sg13_lv_pmos w=2u l=0.13u
XMc16_6 clk16_6 ck16_6 0 0 sg13_lv_nmos w=2u l=0.13u
XMd16_6 clk16_6 ck16_6 vdd12 vdd12 sg13_lv_pmos w=4u l=0.13u
X16_6 vdd12 0 clk16_6 0 0 fb16_6 div_tspc
XMe16_6 o16_6 fb16_6 0 0 sg13_lv_nmos w=0.74u l=0.13u
XMf16_6 o16_6 fb16_6 vdd12 vdd12 sg13_lv_pmos w=1.12u l=0.13u
XMg16_6 o16_6 fb16_6 0 0 sg13_lv_nmos w=0.74u l=0.13u
XMh16_6 o16_6 fb16_6 vdd12 vdd12 sg13_lv_pmos w=1.12u l=0.13u
C16_6 fb16_6 0 5f
.ic v(x16_6.div1_b)=0 v(x16_6.div2_b)=0 v(x16_6.div3_b)={vdd} v(x16_6.mod1)=0 v(x16_6.mod2)={vdd} v(x16_6.mod3)={vdd}
* state 7
XMa16_7 ck16_7 clock 0 0 sg13_lv_nmos w=1u l=0.13u
XMb16_7 ck16_7 clock vdd12 vdd12 sg13_lv_pmos w=2u l=0.13u
XMc16_7 clk16_7 ck16_7 0 0 sg13_lv_nmos w=2u l=0.13u
XMd16_7 clk16_7 ck16_7 vdd12 vdd12 sg13_lv_pmos w=4u l=0.13u
X16_7 vdd12 0 clk16_7 0 0 fb16_7 div_tspc
XMe16_7 o16_7 fb16_7 0 0 sg13_lv_nmos w=0.74u l=0.13u
XMf16_7 o16_7 fb16_7 vdd12 vdd12 sg13_lv_pmos w=1.12u l=0.13u
XMg16_7 o16_7 fb16_7 0 0 sg13_lv_nmos w=0.74u l=0.13u
XMh16_7 o16_7 fb16_7 vdd12 vdd12 sg13_lv_pmos w=1.12u l=0.13u
C16_7 fb16_7 0 5f
.ic v(x16_7.div1_b)=0 v(x16_7.div2_b)=0 v(x16_7.div3_b)={vdd} v(x16_7.mod1)={vdd} v(x16_7.mod2)=0 v(x16_7.mod3)=0

* N = 18, state 0
XMa18_0 ck18_0 clock 0 0 sg13_lv_nmos w=1u l=0.13u
XMb18_0 ck18_0 clock vdd12 vdd12 sg13_lv_pmos w=2u l=0.13u
XMc18_0 clk18_0 ck18_0 0 0 sg13_lv_nmos w=2u l=0.13u
XMd18_0 clk18_0 ck18_0 vdd12 vdd12 sg13_lv_pmos w=4u l=0.13u
X18_0 vdd12 0 clk18_0 0 vdd12 fb18_0 div_tspc
XMe18_0 o18_0 fb18_0 0 0 sg13_lv_nmos w=0.74u l=0.13u
XMf18_0 o18_0 fb18_0 vdd12 vdd12 sg13_lv_pmos w=1.12u l=0.13u
XMg18_0 o18_0 fb18_0 0 0 sg13_lv_nmos w=0.74u l=0.13u
XMh18_0 o18_0 fb18_0 vdd12 vdd12 sg13_lv_pmos w=1.12u l=0.13u
C18_0 fb18_0 0 5f
.ic v(x18_0.div1_b)={vdd} v(x18_0.div2_b)={vdd} v(x18_0.div3_b)={vdd} v(x18_0.mod1)=0 v(x18_0.mod2)=0 v(x18_0.mod3)=0
* state 1
XMa18_1 ck18_1 clock 0 0 sg13_lv_nmos w=1u l=0.13u
XMb18_1 ck18_1 clock vdd12 vdd12 sg13_lv_pmos w=2u l=0.13u
XMc18_1 clk18_1 ck18_1 0 0 sg13_lv_nmos w=2u l=0.13u
XMd18_1 clk18_1 ck18_1 vdd12 vdd12 sg13_lv_pmos w=4u l=0.13u
X18_1 vdd12 0 clk18_1 0 vdd12 fb18_1 div_tspc
XMe18_1 o18_1 fb18_1 0 0 sg13_lv_nmos w=0.74u l=0.13u
XMf18_1 o18_1 fb18_1 vdd12 vdd12 sg13_lv_pmos w=1.12u l=0.13u
XMg18_1 o18_1 fb18_1 0 0 sg13_lv_nmos w=0.74u l=0.13u
XMh18_1 o18_1 fb18_1 vdd12 vdd12 sg13_lv_pmos w=1.12u l=0.13u
C18_1 fb18_1 0 5f
.ic v(x18_1.div1_b)={vdd} v(x18_1.div2_b)={vdd} v(x18_1.div3_b)={vdd} v(x18_1.mod1)={vdd} v(x18_1.mod2)={vdd} v(x18_1.mod3)={vdd}
* state 2
XMa18_2 ck18_2 clock 0 0 sg13_lv_nmos w=1u l=0.13u
XMb18_2 ck18_2 clock vdd12 vdd12 sg13_lv_pmos w=2u l=0.13u
XMc18_2 clk18_2 ck18_2 0 0 sg13_lv_nmos w=2u l=0.13u
XMd18_2 clk18_2 ck18_2 vdd12 vdd12 sg13_lv_pmos w=4u l=0.13u
X18_2 vdd12 0 clk18_2 0 vdd12 fb18_2 div_tspc
XMe18_2 o18_2 fb18_2 0 0 sg13_lv_nmos w=0.74u l=0.13u
XMf18_2 o18_2 fb18_2 vdd12 vdd12 sg13_lv_pmos w=1.12u l=0.13u
XMg18_2 o18_2 fb18_2 0 0 sg13_lv_nmos w=0.74u l=0.13u
XMh18_2 o18_2 fb18_2 vdd12 vdd12 sg13_lv_pmos w=1.12u l=0.13u
C18_2 fb18_2 0 5f
.ic v(x18_2.div1_b)={vdd} v(x18_2.div2_b)=0 v(x18_2.div3_b)=0 v(x18_2.mod1)=0 v(x18_2.mod2)=0 v(x18_2.mod3)={vdd}
* state 3
XMa18_3 ck18_3 clock 0 0 sg13_lv_nmos w=1u l=0.13u
XMb18_3 ck18_3 clock vdd12 vdd12 sg13_lv_pmos w=2u l=0.13u
XMc18_3 clk18_3 ck18_3 0 0 sg13_lv_nmos w=2u l=0.13u
XMd18_3 clk18_3 ck18_3 vdd12 vdd12 sg13_lv_pmos w=4u l=0.13u
X18_3 vdd12 0 clk18_3 0 vdd12 fb18_3 div_tspc
XMe18_3 o18_3 fb18_3 0 0 sg13_lv_nmos w=0.74u l=0.13u
XMf18_3 o18_3 fb18_3 vdd12 vdd12 sg13_lv_pmos w=1.12u l=0.13u
XMg18_3 o18_3 fb18_3 0 0 sg13_lv_nmos w=0.74u l=0.13u
XMh18_3 o18_3 fb18_3 vdd12 vdd12 sg13_lv_pmos w=1.12u l=0.13u
C18_3 fb18_3 0 5f
.ic v(x18_3.div1_b)={vdd} v(x18_3.div2_b)=0 v(x18_3.div3_b)=0 v(x18_3.mod1)={vdd} v(x18_3.mod2)={vdd} v(x18_3.mod3)=0
* state 4
XMa18_4 ck18_4 clock 0 0 sg13_lv_nmos w=1u l=0.13u
XMb18_4 ck18_4 clock vdd12 vdd12 sg13_lv_pmos w=2u l=0.13u
XMc18_4 clk18_4 ck18_4 0 0 sg13_lv_nmos w=2u l=0.13u
XMd18_4 clk18_4 ck18_4 vdd12 vdd12 sg13_lv_pmos w=4u l=0.13u
X18_4 vdd12 0 clk18_4 0 vdd12 fb18_4 div_tspc
XMe18_4 o18_4 fb18_4 0 0 sg13_lv_nmos w=0.74u l=0.13u
XMf18_4 o18_4 fb18_4 vdd12 vdd12 sg13_lv_pmos w=1.12u l=0.13u
XMg18_4 o18_4 fb18_4 0 0 sg13_lv_nmos w=0.74u l=0.13u
XMh18_4 o18_4 fb18_4 vdd12 vdd12 sg13_lv_pmos w=1.12u l=0.13u
C18_4 fb18_4 0 5f
.ic v(x18_4.div1_b)=0 v(x18_4.div2_b)={vdd} v(x18_4.div3_b)=0 v(x18_4.mod1)=0 v(x18_4.mod2)={vdd} v(x18_4.mod3)=0
* state 5
XMa18_5 ck18_5 clock 0 0 sg13_lv_nmos w=1u l=0.13u
XMb18_5 ck18_5 clock vdd12 vdd12 sg13_lv_pmos w=2u l=0.13u
XMc18_5 clk18_5 ck18_5 0 0 sg13_lv_nmos w=2u l=0.13u
XMd18_5 clk18_5 ck18_5 vdd12 vdd12 sg13_lv_pmos w=4u l=0.13u
X18_5 vdd12 0 clk18_5 0 vdd12 fb18_5 div_tspc
XMe18_5 o18_5 fb18_5 0 0 sg13_lv_nmos w=0.74u l=0.13u
XMf18_5 o18_5 fb18_5 vdd12 vdd12 sg13_lv_pmos w=1.12u l=0.13u
XMg18_5 o18_5 fb18_5 0 0 sg13_lv_nmos w=0.74u l=0.13u
XMh18_5 o18_5 fb18_5 vdd12 vdd12 sg13_lv_pmos w=1.12u l=0.13u
C18_5 fb18_5 0 5f
.ic v(x18_5.div1_b)=0 v(x18_5.div2_b)={vdd} v(x18_5.div3_b)=0 v(x18_5.mod1)={vdd} v(x18_5.mod2)=0 v(x18_5.mod3)={vdd}
* state 6
XMa18_6 ck18_6 clock 0 0 sg13_lv_nmos w=1u l=0.13u
XMb18_6 ck18_6 clock vdd12 vdd12 sg13_lv_pmos w=2u l=0.13u
XMc18_6 clk18_6 ck18_6 0 0 sg13_lv_nmos w=2u l=0.13u
XMd18_6 clk18_6 ck18_6 vdd12 vdd12 sg13_lv_pmos w=4u l=0.13u
X18_6 vdd12 0 clk18_6 0 vdd12 fb18_6 div_tspc
XMe18_6 o18_6 fb18_6 0 0 sg13_lv_nmos w=0.74u l=0.13u
XMf18_6 o18_6 fb18_6 vdd12 vdd12 sg13_lv_pmos w=1.12u l=0.13u
XMg18_6 o18_6 fb18_6 0 0 sg13_lv_nmos w=0.74u l=0.13u
XMh18_6 o18_6 fb18_6 vdd12 vdd12 sg13_lv_pmos w=1.12u l=0.13u
C18_6 fb18_6 0 5f
.ic v(x18_6.div1_b)=0 v(x18_6.div2_b)=0 v(x18_6.div3_b)={vdd} v(x18_6.mod1)=0 v(x18_6.mod2)={vdd} v(x18_6.mod3)={vdd}
* state 7
XMa18_7 ck18_7 clock 0 0 sg13_lv_nmos w=1u l=0.13u
XMb18_7 ck18_7 clock vdd12 vdd12 sg13_lv_pmos w=2u l=0.13u
XMc18_7 clk18_7 ck18_7 0 0 sg13_lv_nmos w=2u l=0.13u
XMd18_7 clk18_7 ck18_7 vdd12 vdd12 sg13_lv_pmos w=4u l=0.13u
X18_7 vdd12 0 clk18_7 0 vdd12 fb18_7 div_tspc
XMe18_7 o18_7 fb18_7 0 0 sg13_lv_nmos w=0.74u l=0.13u
XMf18_7 o18_7 fb18_7 vdd12 vdd12 sg13_lv_pmos w=1.12u l=0.13u
XMg18_7 o18_7 fb18_7 0 0 sg13_lv_nmos w=0.74u l=0.13u
XMh18_7 o18_7 fb18_7 vdd12 vdd12 sg13_lv_pmos w=1.12u l=0.13u
C18_7 fb18_7 0 5f
.ic v(x18_7.div1_b)=0 v(x18_7.div2_b)=0 v(x18_7.div3_b)={vdd} v(x18_7.mod1)={vdd} v(x18_7.mod2)=0 v(x18_7.mod3)=0

* N = 20, state 0
XMa20_0 ck20_0 clock 0 0 sg13_lv_nmos w=1u l=0.13u
XMb20_0 ck20_0 clock vdd12 vdd12 sg13_lv_pmos w=2u l=0.13u
XMc20_0 clk20_0 ck20_0 0 0 sg13_lv_nmos w=2u l=0.13u
XMd20_0 clk20_0 ck20_0 vdd12 vdd12 sg13_lv_pmos w=4u l=0.13u
X20_0 vdd12 0 clk20_0 vdd12 0 fb20_0 div_tspc
XMe20_0 o20_0 fb20_0 0 0 sg13_lv_nmos w=0.74u l=0.13u
XMf20_0 o20_0 fb20_0 vdd12 vdd12 sg13_lv_pmos w=1.12u l=0.13u
XMg20_0 o20_0 fb20_0 0 0 sg13_lv_nmos w=0.74u l=0.13u
XMh20_0 o20_0 fb20_0 vdd12 vdd12 sg13_lv_pmos w=1.12u l=0.13u
C20_0 fb20_0 0 5f
.ic v(x20_0.div1_b)={vdd} v(x20_0.div2_b)={vdd} v(x20_0.div3_b)={vdd} v(x20_0.mod1)=0 v(x20_0.mod2)=0 v(x20_0.mod3)=0
* state 1
XMa20_1 ck20_1 clock 0 0 sg13_lv_nmos w=1u l=0.13u
XMb20_1 ck20_1 clock vdd12 vdd12 sg13_lv_pmos w=2u l=0.13u
XMc20_1 clk20_1 ck20_1 0 0 sg13_lv_nmos w=2u l=0.13u
XMd20_1 clk20_1 ck20_1 vdd12 vdd12 sg13_lv_pmos w=4u l=0.13u
X20_1 vdd12 0 clk20_1 vdd12 0 fb20_1 div_tspc
XMe20_1 o20_1 fb20_1 0 0 sg13_lv_nmos w=0.74u l=0.13u
XMf20_1 o20_1 fb20_1 vdd12 vdd12 sg13_lv_pmos w=1.12u l=0.13u
XMg20_1 o20_1 fb20_1 0 0 sg13_lv_nmos w=0.74u l=0.13u
XMh20_1 o20_1 fb20_1 vdd12 vdd12 sg13_lv_pmos w=1.12u l=0.13u
C20_1 fb20_1 0 5f
.ic v(x20_1.div1_b)={vdd} v(x20_1.div2_b)={vdd} v(x20_1.div3_b)={vdd} v(x20_1.mod1)={vdd} v(x20_1.mod2)={vdd} v(x20_1.mod3)={vdd}
* state 2
XMa20_2 ck20_2 clock 0 0 sg13_lv_nmos w=1u l=0.13u
XMb20_2 ck20_2 clock vdd12 vdd12 sg13_lv_pmos w=2u l=0.13u
XMc20_2 clk20_2 ck20_2 0 0 sg13_lv_nmos w=2u l=0.13u
XMd20_2 clk20_2 ck20_2 vdd12 vdd12 sg13_lv_pmos w=4u l=0.13u
X20_2 vdd12 0 clk20_2 vdd12 0 fb20_2 div_tspc
XMe20_2 o20_2 fb20_2 0 0 sg13_lv_nmos w=0.74u l=0.13u
XMf20_2 o20_2 fb20_2 vdd12 vdd12 sg13_lv_pmos w=1.12u l=0.13u
XMg20_2 o20_2 fb20_2 0 0 sg13_lv_nmos w=0.74u l=0.13u
XMh20_2 o20_2 fb20_2 vdd12 vdd12 sg13_lv_pmos w=1.12u l=0.13u
C20_2 fb20_2 0 5f
.ic v(x20_2.div1_b)={vdd} v(x20_2.div2_b)=0 v(x20_2.div3_b)=0 v(x20_2.mod1)=0 v(x20_2.mod2)=0 v(x20_2.mod3)={vdd}
* state 3
XMa20_3 ck20_3 clock 0 0 sg13_lv_nmos w=1u l=0.13u
XMb20_3 ck20_3 clock vdd12 vdd12 sg13_lv_pmos w=2u l=0.13u
XMc20_3 clk20_3 ck20_3 0 0 sg13_lv_nmos w=2u l=0.13u
XMd20_3 clk20_3 ck20_3 vdd12 vdd12 sg13_lv_pmos w=4u l=0.13u
X20_3 vdd12 0 clk20_3 vdd12 0 fb20_3 div_tspc
XMe20_3 o20_3 fb20_3 0 0 sg13_lv_nmos w=0.74u l=0.13u
XMf20_3 o20_3 fb20_3 vdd12 vdd12 sg13_lv_pmos w=1.12u l=0.13u
XMg20_3 o20_3 fb20_3 0 0 sg13_lv_nmos w=0.74u l=0.13u
XMh20_3 o20_3 fb20_3 vdd12 vdd12 sg13_lv_pmos w=1.12u l=0.13u
C20_3 fb20_3 0 5f
.ic v(x20_3.div1_b)={vdd} v(x20_3.div2_b)=0 v(x20_3.div3_b)=0 v(x20_3.mod1)={vdd} v(x20_3.mod2)={vdd} v(x20_3.mod3)=0
* state 4
XMa20_4 ck20_4 clock 0 0 sg13_lv_nmos w=1u l=0.13u
XMb20_4 ck20_4 clock vdd12 vdd12 sg13_lv_pmos w=2u l=0.13u
XMc20_4 clk20_4 ck20_4 0 0 sg13_lv_nmos w=2u l=0.13u
XMd20_4 clk20_4 ck20_4 vdd12 vdd12 sg13_lv_pmos w=4u l=0.13u
X20_4 vdd12 0 clk20_4 vdd12 0 fb20_4 div_tspc
XMe20_4 o20_4 fb20_4 0 0 sg13_lv_nmos w=0.74u l=0.13u
XMf20_4 o20_4 fb20_4 vdd12 vdd12 sg13_lv_pmos w=1.12u l=0.13u
XMg20_4 o20_4 fb20_4 0 0 sg13_lv_nmos w=0.74u l=0.13u
XMh20_4 o20_4 fb20_4 vdd12 vdd12 sg13_lv_pmos w=1.12u l=0.13u
C20_4 fb20_4 0 5f
.ic v(x20_4.div1_b)=0 v(x20_4.div2_b)={vdd} v(x20_4.div3_b)=0 v(x20_4.mod1)=0 v(x20_4.mod2)={vdd} v(x20_4.mod3)=0
* state 5
XMa20_5 ck20_5 clock 0 0 sg13_lv_nmos w=1u l=0.13u
XMb20_5 ck20_5 clock vdd12 vdd12 sg13_lv_pmos w=2u l=0.13u
XMc20_5 clk20_5 ck20_5 0 0 sg13_lv_nmos w=2u l=0.13u
XMd20_5 clk20_5 ck20_5 vdd12 vdd12 sg13_lv_pmos w=4u l=0.13u
X20_5 vdd12 0 clk20_5 vdd12 0 fb20_5 div_tspc
XMe20_5 o20_5 fb20_5 0 0 sg13_lv_nmos w=0.74u l=0.13u
XMf20_5 o20_5 fb20_5 vdd12 vdd12 sg13_lv_pmos w=1.12u l=0.13u
XMg20_5 o20_5 fb20_5 0 0 sg13_lv_nmos w=0.74u l=0.13u
XMh20_5 o20_5 fb20_5 vdd12 vdd12 sg13_lv_pmos w=1.12u l=0.13u
C20_5 fb20_5 0 5f
.ic v(x20_5.div1_b)=0 v(x20_5.div2_b)={vdd} v(x20_5.div3_b)=0 v(x20_5.mod1)={vdd} v(x20_5.mod2)=0 v(x20_5.mod3)={vdd}
* state 6
XMa20_6 ck20_6 clock 0 0 sg13_lv_nmos w=1u l=0.13u
XMb20_6 ck20_6 clock vdd12 vdd12 sg13_lv_pmos w=2u l=0.13u
XMc20_6 clk20_6 ck20_6 0 0 sg13_lv_nmos w=2u l=0.13u
XMd20_6 clk20_6 ck20_6 vdd12 vdd12 sg13_lv_pmos w=4u l=0.13u
X20_6 vdd12 0 clk20_6 vdd12 0 fb20_6 div_tspc
XMe20_6 o20_6 fb20_6 0 0 sg13_lv_nmos w=0.74u l=0.13u
XMf20_6 o20_6 fb20_6 vdd12 vdd12 sg13_lv_pmos w=1.12u l=0.13u
XMg20_6 o20_6 fb20_6 0 0 sg13_lv_nmos w=0.74u l=0.13u
XMh20_6 o20_6 fb20_6 vdd12 vdd12 sg13_lv_pmos w=1.12u l=0.13u
C20_6 fb20_6 0 5f
.ic v(x20_6.div1_b)=0 v(x20_6.div2_b)=0 v(x20_6.div3_b)={vdd} v(x20_6.mod1)=0 v(x20_6.mod2)={vdd} v(x20_6.mod3)={vdd}
* state 7
XMa20_7 ck20_7 clock 0 0 sg13_lv_nmos w=1u l=0.13u
XMb20_7 ck20_7 clock vdd12 vdd12 sg13_lv_pmos w=2u l=0.13u
XMc20_7 clk20_7 ck20_7 0 0 sg13_lv_nmos w=2u l=0.13u
XMd20_7 clk20_7 ck20_7 vdd12 vdd12 sg13_lv_pmos w=4u l=0.13u
X20_7 vdd12 0 clk20_7 vdd12 0 fb20_7 div_tspc
XMe20_7 o20_7 fb20_7 0 0 sg13_lv_nmos w=0.74u l=0.13u
XMf20_7 o20_7 fb20_7 vdd12 vdd12 sg13_lv_pmos w=1.12u l=0.13u
XMg20_7 o20_7 fb20_7 0 0 sg13_lv_nmos w=0.74u l=0.13u
XMh20_7 o20_7 fb20_7 vdd12 vdd12 sg13_lv_pmos w=1.12u l=0.13u
C20_7 fb20_7 0 5f
.ic v(x20_7.div1_b)=0 v(x20_7.div2_b)=0 v(x20_7.div3_b)={vdd} v(x20_7.mod1)={vdd} v(x20_7.mod2)=0 v(x20_7.mod3)=0

.control
set num_threads=1

* twelve clock periods to leave the initial state, then four periods of fb at N = 20
setplot const
let settle = 12*period
let tstop = settle + 42*period
let tstep = period/50
tran $&tstep $&tstop

* ratio: rising clock edges counted between rising fb edges, or 0 where fb stops
let count = length(time)
let t = time[1,count-1]
let after = t gt settle
let clockhigh = v(clock) gt v(mid)
let clockup = clockhigh[1,count-1] gt clockhigh[0,count-2]
foreach n 16 18 20
  let smallest = 1e99
  let largest = -1e99
  foreach k 0 1 2 3 4 5 6 7
    let fbhigh = v(fb{$n}_$k) gt v(mid)
    let fbup = fbhigh[1,count-1] gt fbhigh[0,count-2]
    let edges = fbup*after
    let periods = mean(edges)*length(t) - 1
    let ratio = 0
    if periods > 1.5
      let first = vecmin(t*edges + (1 - edges))
      let last = vecmax(t*edges)
      let window = (t ge first)*(t lt last)
      let ratio = mean(clockup*window)*length(t)/periods
    end
    if ratio < smallest
      let smallest = ratio
    end
    if ratio > largest
      let largest = ratio
    end
  end
  echo "tspc_ratio_n{$n}_min = $&smallest"
  echo "tspc_ratio_n{$n}_max = $&largest"
end

.endc
.end
