* model fixture for the second source tests
.subckt  demo_pfet  d g s b  mult=1
.param  l = 1 w = 1 ad = 0 as = 0 pd = 0 ps = 0
Mdemo_pfet  d g s b demo_model l = {l} w = {w} ad = {ad} as = {as} pd = {pd} ps = {ps}
.ends demo_pfet

.model demo_model.1 pmos
+ level = 54 lmin = 1.5E-7 lmax = 1.8E-7 wmin = 4.2E-7
+ wmax = 5.5E-7 version = 4.5 binunit = 2
+ wint = {9.364E-9+sw_activecd} lint = {-1.176E-8-sw_polycd}
+ toxe = 4.23E-9 agidl = 0 bgidl = 1E9 cgidl = 300 egidl = 0.1 dwc = 0
+ jss = 1E-4 jsws = 1E-10 tnom = 27 njs = 1 xtis = 3

.model demo_model.2 pmos
+ level = 54 lmin = 1.5E-7 lmax = 1.8E-7 wmin = 5.5E-7
+ wmax = 1E-6 version = 4.5 binunit = 2
+ wint = {9.364E-9+sw_activecd} lint = {-1.176E-8-sw_polycd}
+ toxe = 4.23E-9 agidl = 0 bgidl = 1E9 cgidl = 300 egidl = 0.1 dwc = 0
+ jss = 2E-4 jsws = 1E-10 tnom = 27 njs = 1 xtis = 3
