# The drawn core's first drc and lvs runs

Each block was drawn and checked alone first (a scratch analog configuration, `signoff run` with
drc, lvs and pex on the block), then pp_core whole (`signoff run signoff/pp_core.toml`,
2026-12-22). What failed, its cause and its fix:

- **pp_osc, Cnt.g (4):** the one-finger dummies' gate contacts lay outside poly: mos_tile's poly
  bar was as wide as the gates, 0.13 um, under a 0.16 um contact. Fix: a bar of at least 0.30 um.
- **pp_osc, TM1.b (4):** a 0.96 um notch between the P and N edge wires and the MIMs' top plates,
  which a short joint left on both sides. Fix: the joint spans the plate's full height.
- **pp_bank2, pp_bank3:** the PMOS PCell repeats its shapes, so mos_tile counted its strips
  twice (fix: shapes taken once); an ntap's buried layer 0.5 um from a ptap row (NBL.f: ntap
  moved); implant spacings between tap rows and resistors; one Metal2 gap.
- **pp_couple, TM1.b:** the Y riser 1.64 um rule from CC1's top plate. Fix: the MIMs 0.8 um higher.
- **pp_core, lvs:** both bank3 wells and dividers were open from VDD. A block's port box is
  drawn as metal only by the label writer of a block drawn alone; bank3's VDD port was wider
  than its own via stack, and the core's wire ended in the 0.19 um between (also M3.b). Fix:
  the core draws every placed block's port boxes as metal (draw_ports).
- **pp_core, V3.a (2):** Via3 on the coupling pair's VBC port, which is already a stack to
  Metal5 there: the vias overlapped. Fix: VBC leaves on that stack's Metal4.
- **pp_core, TM2.b (2):** the tank jogs 1.78 um above bank3's TopMetal2. Fix: 2.28 um.

After the fixes: drc passes, lvs matches uniquely, area 36,640 um2 (signoff/pp_core.toml).
