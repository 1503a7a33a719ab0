* The cells of bench step
* core, extracted by Magic
