# VH selector lost a threshold and did not follow VA

VH was first taken from VA and VOUT through a cross-coupled pair, which conducts only when one node exceeds the
other by a threshold. In phase A VA peaked at 3.2 V while VH stayed at 2.6 V, so G2 (held at VH) left MA
partly on and charge went back from VA to V1 (the same scratch bench with ideal phase sources, typ, schematic).

Fix: the VA switch is gated by V1 (low in phase A) and the VOUT switch by VA (low in phase B), so each is
fully on in its own phase.
