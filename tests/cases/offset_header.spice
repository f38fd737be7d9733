* a corner header whose include holds the mismatch table
.include MODELS_GLOBAL
.temp 27
