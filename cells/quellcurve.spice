* ---------------------------------------------------------------------------
* quellcurve.spice: top cell of the 1.24 V reference
* ---------------------------------------------------------------------------

.subckt quellcurve VDD VSS TRIM0 TRIM1 TRIM2 TRIM3 VREF

* ---------------------------------------------------------------------------
* Blocks
* ---------------------------------------------------------------------------
xstartup VDD VSS PG A1 IBO IBB IBC qc_startup
xopamp   VDD VSS VB A1 PG IBO qc_opamp
xmirrors VDD VSS PG A0 A1 VB B0 B1 REF S0 RA RB BA BB qc_mirrors
xarray   VSS A0 A1 B0 B1 VB REF S0 S1 S2 S3 S4 RA RB BA BB CF CX CE CR CB qc_array
xcurv    VDD VSS IBC S0 REF CF CX CE CR CB FG FG XG XG qc_curvature
xtrim    VDD VSS TRIM0 TRIM1 TRIM2 TRIM3 S0 S1 S2 S3 S4 qc_trim
xbuffer  VDD VSS REF VREF IBB qc_buffer

* ---------------------------------------------------------------------------
* Wire load estimate
* ---------------------------------------------------------------------------
* Estimated routing between blocks, not extracted
cw_pg  PG  VSS 100f
cw_a1  A1  VSS 60f
cw_vb  VB  VSS 60f
cw_ref REF VSS 60f
cw_ibo IBO VSS 30f
cw_ibb IBB VSS 30f
cw_s0  S0  VSS 30f
cw_s1  S1  VSS 30f
cw_s2  S2  VSS 30f
cw_s3  S3  VSS 30f
cw_s4  S4  VSS 30f
cw_ra  RA  VSS 20f
cw_rb  RB  VSS 20f
cw_ba  BA  VSS 20f
cw_bb  BB  VSS 20f
cw_ibc IBC VSS 30f
cw_cf  CF  VSS 20f
cw_cx  CX  VSS 20f
cw_ce  CE  VSS 20f
cw_cr  CR  VSS 20f
cw_cb  CB  VSS 20f

.ends quellcurve
