frozen deck case
.include $ROOT/tests/cases/frozen_body.spice
.include $PDK_ROOT/models.lib
.end
