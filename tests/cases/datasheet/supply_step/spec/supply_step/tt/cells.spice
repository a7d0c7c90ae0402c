* cells of the supply_step run for the datasheet tests
* pass_device, extracted by the project
* level_shift, extracted by the project
* ff_amp, extracted by the project
