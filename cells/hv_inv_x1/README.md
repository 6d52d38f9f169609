# hv_inv_x1

3.3 V thick-oxide inverter: one sg13_hv_nmos (W 0.82 um, L 0.45 um = Gat.a3) and one
sg13_hv_pmos (W 1.82 um, L 0.40 um = Gat.a4) on one vertical gate line. 3 sites x 12 tracks
= 1.44 x 5.04 um (7.26 um2).

- Both fingers fill their template bands; Wp/Wn = 2.2 puts the switching point near
  mid-supply (47 % of VDD at tt, 27 C).
- The PFET's contact columns line up with the NFET's (`span=LN`), so one Metal1 strap
  joins the drains; the PFET keeps Cnt.f with room to spare.
- A: gate contact on pin track 2.10 um, Metal1 pad out to the Metal2 track at x = 0.48 um.
- Y: drain strap with Via1 landings on pin tracks 1.68 and 2.52 um at x = 0.96 um.
- Sources strap straight into the rails; the well ties under the rails make the bodies
  VSS/VDD.

Sources: `hv_inv_x1.cdl` (the netlist LVS compares against), `hv_inv_x1.py` (layout).
