* The cells of bench sndr
* core, extracted by Magic
