* The cells of bench amp
* amp
