* HESPER wire loads, doubled: the line's (wline) and the selector's (wsel) at twice the wire loads of
* hesper_wires.inc, every other block's (wire) unchanged. A bench's decks take this file for the wire set `doubled`.
.param wline=0.30f wsel=0.30f wire=0.15f
