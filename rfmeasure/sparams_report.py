"""S21 at 60 GHz and across the band, S11, S22, K, |Delta| and mu of lna60.s2p in the run folder, K also below and above the rows' band."""

from .report import main_guard, run_folder
from .touchstone import read_two_port
from .twoport import delta_max, k_min, mu_min, peak_frequency, s11_max_db, s21_band_db, s21_db, s22_max_db


def measure(path):
    network = read_two_port(path)
    frequency, s = network.f, network.s
    least, largest = s21_band_db(frequency, s, 57e9, 64e9)
    return {
        "s21_db": s21_db(frequency, s, 60e9),
        "s21_min_db": least,
        "s21_ripple_db": largest - least,
        "s21_peak_ghz": peak_frequency(frequency, s, 50e9, 70e9) / 1e9,
        "s11_max_db": s11_max_db(frequency, s, 57e9, 64e9),
        "s22_max_db": s22_max_db(frequency, s, 57e9, 64e9),
        "k_min": k_min(frequency, s, 1e9, 120e9),
        "delta_max": delta_max(frequency, s, 1e9, 120e9),
        "k_min_low": k_min(frequency, s, 1e9, 10e9),
        "k_min_high": k_min(frequency, s, 120e9, 200e9),
        "delta_max_high": delta_max(frequency, s, 120e9, 200e9),
        "mu_min": mu_min(frequency, s, 1e9, 200e9),
    }


def main():
    main_guard(lambda: measure(run_folder() / "lna60.s2p"))


if __name__ == "__main__":
    main()
