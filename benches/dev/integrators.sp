Integrator loop gains
.include ../loops/integrators.inc
.end
