* The cells of bench regulation
* pass_device
