* written by flerm/gm_standin.py from an .ac of flerm_gm at tt (schematic), do not edit by hand
* series 58.8 pF, fit within 3.9% from 10 MHz to 2 GHz
rdp dp 0 608
rdn dn 0 608
cdp dp 0 1.789p
cdn dn 0 1.789p
