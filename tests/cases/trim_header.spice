* ============================================================================
* trim_header.spice  header without models
* ============================================================================
.param vdd=3.3
