* The cells of bench load_step
* pass_device
