* The cells of bench psrr
* pass_device, extracted by the project
* level_shift, extracted by the project
* ff_amp, extracted by the project
