MIM plate contacts too close to the next cell
=============================================

Seen: the first DRC run of the whole array (``signoff run
signoff/pa_array.toml --only drc``) found 55,680 metal4 spacing errors
(met4.2) and 11,368 capm-to-via3 errors (capm.5) in Magic's rules, all at
the cell boundaries, although a single cell had passed both decks.

Cause: the kit's cap_mim_m3_1 generator draws the bottom plate 1.66 um past
the top plate on its right side, with a column of via3 and a 0.48 um strip
of metal4 there, even with ``bconnect 0``. The strip of each right-hand
decoupling piece came within 0.16 um of the top plate of the next cell's
first piece, and its via3 within 0.04 um of that piece's capm.

Fix: the right-hand pieces moved 0.3 um to the left, so each strip clears
the next cell by 0.45 um and each via3 by 0.34 um, and every metal4 sheet in
the script keeps clear of the strips. The whole array then passed both decks.
