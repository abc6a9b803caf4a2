// ----------------------------------------------------------------------
// arlume.va : behavioural model of the Arlume ECG channel
// ----------------------------------------------------------------------

`include "constants.vams"
`include "disciplines.vams"

module arlume_model(vdd, vss, inp, inn, outp, outn, gain, iref, vmid);
    inout vdd, vss, inp, inn, outp, outn, gain, iref, vmid;
    electrical vdd, vss, inp, inn, outp, outn, gain, iref, vmid;
    electrical noise, low, first, second;

    // gain ranges, GAIN high and low
    parameter real a_hi       = 39.4   from (0:inf);
    parameter real a_lo       = 10.0   from (0:inf);

    // lower -3 dB pole, upper pole and second pole of each range (Hz)
    parameter real fl_hi      = 3e-3   from (0:inf);
    parameter real fl_lo      = 1e-3   from (0:inf);
    parameter real fh_hi      = 240    from (0:inf);
    parameter real fh_lo      = 900    from (0:inf);
    parameter real fp2_hi     = 5e3    from (0:inf);
    parameter real fp2_lo     = 5e3    from (0:inf);

    // input-referred noise densities (V/sqrt(Hz)), flicker part at 1 Hz
    parameter real en_white   = 4e-7   from [0:inf);
    parameter real en_flicker = 2e-6   from [0:inf);

    // input-referred supply rejection (dB)
    parameter real psrr_db    = 50     from (0:inf);

    // differential output swing (V, peak)
    parameter real swing      = 0.3    from (0:inf);

    // supply current without IREF, reference pin, mid-rail output
    parameter real idd        = 55e-9  from [0:inf);
    parameter real vn         = 0.25   from (0:inf);
    parameter real iref_nom   = 5e-9   from (0:inf);
    parameter real vmid_ratio = 0.45   from (0:1);
    parameter real r_vmid     = 1e6    from (0:inf);
    parameter real r_out      = 1e3    from (0:inf);

    real high, a, fl, fh, fp2, vin, band, vod;

    analog begin
        // range select, GAIN is static
        high = 0.5*(1 + tanh((V(gain, vss) - 0.5*V(vdd, vss))/0.02));
        a   = high*a_hi   + (1 - high)*a_lo;
        fl  = high*fl_hi  + (1 - high)*fl_lo;
        fh  = high*fh_hi  + (1 - high)*fh_lo;
        fp2 = high*fp2_hi + (1 - high)*fp2_lo;

        // input-referred noise on a 1 Ohm node
        I(noise) <+ V(noise);
        I(noise) <+ white_noise(en_white*en_white, "white");
        I(noise) <+ flicker_noise(en_flicker*en_flicker, 1, "flicker");

        // the rail enters at the input; the lower pole removes its DC
        vin = V(inp, inn) + V(noise) + V(vdd, vss)*pow(10, -psrr_db/20);

        // lower pole: the band is the input less its low-passed part
        I(low) <+ V(low) - vin;
        I(low) <+ ddt(V(low))/(2*`M_PI*fl);
        band = vin - V(low);

        // upper pole and second pole
        I(first) <+ V(first) - a*band;
        I(first) <+ ddt(V(first))/(2*`M_PI*fh);
        I(second) <+ V(second) - V(first);
        I(second) <+ ddt(V(second))/(2*`M_PI*fp2);

        // smooth limit at the output swing
        vod = swing*tanh(V(second)/swing);

        // outputs about VMID
        I(outp, vss) <+ (V(outp, vss) - V(vmid, vss) - 0.5*vod)/r_out;
        I(outn, vss) <+ (V(outn, vss) - V(vmid, vss) + 0.5*vod)/r_out;
        I(vmid, vss) <+ (V(vmid, vss) - vmid_ratio*V(vdd, vss))/r_vmid;

        // supply and reference currents
        I(vdd, vss)  <+ idd;
        I(iref, vss) <+ V(iref, vss)*iref_nom/vn;
    end
endmodule
