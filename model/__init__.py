"""The real-number model of welltimed-sram and the bench that sets its parameters from block runs."""
