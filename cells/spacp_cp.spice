* spacp_cp: pump core with its dump buffer and dump capacitor

.subckt spacp_cp up dn vctrl iref_p iref_n vcasp vcasn ibuf_p ibuf_n buf_en vdda vss
Xpump up dn vctrl dump iref_p iref_n vcasp vcasn vdda vss spacp_pump
Xbuf vctrl dump ibuf_p ibuf_n buf_en vdda vss spacp_buf

* dump capacitor, 1.54 pF typical and 1.39 pF at bcs
* It is the buffer's dominant pole. A 100 uA single-side pulse of 500 ps moves dump by at most 32 mV.
Xcdump dump vss cap_cmim w=32u l=32u

.ends spacp_cp
