* SPAN TRIM CODE
* Written from the result of make trim (scripts/trim_search.py) at tt and held at every corner.
.param trim_code=15
.param trim_bit0={vdd*(trim_code-2*floor(trim_code/2))}
.param trim_bit1={vdd*(floor(trim_code/2)-2*floor(trim_code/4))}
.param trim_bit2={vdd*(floor(trim_code/4)-2*floor(trim_code/8))}
.param trim_bit3={vdd*(floor(trim_code/8)-2*floor(trim_code/16))}
.param trim_bit4={vdd*(floor(trim_code/16)-2*floor(trim_code/32))}
Vtrim0 trim0_s 0 {trim_bit0}
Vtrim1 trim1_s 0 {trim_bit1}
Vtrim2 trim2_s 0 {trim_bit2}
Vtrim3 trim3_s 0 {trim_bit3}
Vtrim4 trim4_s 0 {trim_bit4}
Rtrim0 trim0_s trim0 10k
Rtrim1 trim1_s trim1 10k
Rtrim2 trim2_s trim2 10k
Rtrim3 trim3_s trim3 10k
Rtrim4 trim4_s trim4 10k
* Pin and wire load of the static trim inputs.
Ctrim0 trim0 0 100f
Ctrim1 trim1 0 100f
Ctrim2 trim2 0 100f
Ctrim3 trim3 0 100f
Ctrim4 trim4 0 100f
