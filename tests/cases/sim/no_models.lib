* Model library with an empty tt entry, for decks that use no devices
.lib tt
.endl tt
