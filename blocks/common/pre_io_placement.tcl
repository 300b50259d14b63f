# IO pins long enough for the metal min-area rules (the kit deck flagged m3.6 on default pins).
set_pin_length -hor_length 1.2 -ver_length 1.2
