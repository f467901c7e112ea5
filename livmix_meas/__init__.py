"""livmix_meas: the measurements that livmix's benches hand to signoff.

Each bench is a plain ngspice deck that writes its vectors with ``wrdata`` (``set
wr_singlescale``, ``set wr_vecnames``) into the run folder; signoff then runs

    python3 -m livmix_meas <command> ...

which reads those files and prints each figure as a line ``name = number`` on stdout.
A measurement that cannot be made prints no figure line, writes the reason to stderr
and exits non-zero.

Modules, one a command (plain functions; cli.py only reads files and prints):

    table    reading and writing ngspice wrdata tables
    fourier  uniform resampling and least-squares tone fits, the settling check
    conv     conversion gain at the IF (cg_db)
    bw       IF -3 dB bandwidth from a multi-tone transient (bw_mhz)
    nf       SSB noise figure from frozen-LO .noise runs (nf_ssb_db)
    loop     loop gain by Tian's method and its phase margin (pm_*_deg)
    settle   start-up settling time against the operating point (settle_us)
    kappa    gain penalty of the quad's bias against the kappa^2/gds optimum (penalty_db)
    modesw   recovery from a mode change while running (recover_us)
    model    the baseband model's parameters from block simulations (used by benches/model_params.py)
    iq       the quadrature pair's gains, image rejection and power (cg_i_db, cg_q_db, cg_iq_db, irr_db,
             power_mw)
    lo       the quads' LO drive (lo_amp_mv, lo_amp_*_mv, lo_phase_err_deg, lo_amp_err_db, lo_dc*_mv) and the
             divider's lock time (command lock, lock_ns)
"""

from .errors import MeasurementError

__all__ = ["MeasurementError"]
