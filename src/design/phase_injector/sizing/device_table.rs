use std::collections::BTreeMap;

use super::{fields, finite, non_negative, number, positive};
use crate::Error;

const COLUMNS: &str = "corner,device,l_um,bias_v,i_sq_ua,quantity,value";

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum MosKind {
    HvNmos,
    HvPmos,
}

impl MosKind {
    fn label(self) -> &'static str {
        match self {
            MosKind::HvNmos => "hv_nmos",
            MosKind::HvPmos => "hv_pmos",
        }
    }
}

/// One operating point of a unit device: gate voltage magnitude, gm/Id and gds/Id in 1/V, and
/// the gate capacitance (overlaps included) per drawn gate area in F/um2.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Point {
    pub vgs: f64,
    pub gm_id: f64,
    pub gds_id: f64,
    pub cgg_area: f64,
}

impl Point {
    fn blend(a: Point, b: Point, share: f64) -> Point {
        let mix = |x: f64, y: f64| x + (y - x) * share;
        Point {
            vgs: mix(a.vgs, b.vgs),
            gm_id: mix(a.gm_id, b.gm_id),
            gds_id: mix(a.gds_id, b.gds_id),
            cgg_area: mix(a.cgg_area, b.cgg_area),
        }
    }
}

/// The unit device at one source-to-bulk bias: extrapolated threshold, current factor per
/// square (A/V2) and the operating points at rising current per square (A).
#[derive(Clone, Debug, PartialEq)]
struct Bias {
    vsb: f64,
    vt: f64,
    kp: f64,
    currents: Vec<f64>,
    points: Vec<Point>,
}

/// hv MOS data at one corner and drawn length. Widths and lengths are in um, currents in A.
#[derive(Clone, Debug, PartialEq)]
pub struct Mos {
    pub kind: MosKind,
    pub l_um: f64,
    biases: Vec<Bias>,
    /// drain junction capacitance per um of width at |V_DB| = 1.65 V, F/um
    pub cjd: f64,
    /// gate-drain overlap capacitance per um of width, F/um
    pub cgdo: f64,
    /// Pelgrom coefficient of the threshold, V um
    pub avt: f64,
    /// Pelgrom coefficient of the current factor, relative, um
    pub abeta: f64,
}

impl Mos {
    fn bracket(&self, vsb: f64) -> Result<(usize, f64), Error> {
        let vsb = non_negative("vsb", vsb)?;
        let last = self.biases.len() - 1;
        let top = self.biases[last].vsb;
        if vsb > top {
            return Err(Error::parameter("vsb", vsb, format!("beyond the device table's {} V", top)));
        }
        let k = self.biases.partition_point(|bias| bias.vsb <= vsb).clamp(1, last.max(1));
        if last == 0 {
            return Ok((0, 0.0));
        }
        let (a, b) = (&self.biases[k - 1], &self.biases[k]);
        Ok((k - 1, (vsb - a.vsb) / (b.vsb - a.vsb)))
    }

    fn at_bias(bias: &Bias, current_per_square: f64) -> Result<Point, Error> {
        let (first, last) = (bias.currents[0], bias.currents[bias.currents.len() - 1]);
        if current_per_square < first * (1.0 - 1e-9) || current_per_square > last * (1.0 + 1e-9) {
            return Err(Error::parameter(
                "current per square",
                format!("{:.4} uA", current_per_square * 1e6),
                format!("outside the device table, {} uA to {} uA", first * 1e6, last * 1e6),
            ));
        }
        let target = current_per_square.ln();
        let k = bias.currents.partition_point(|&i| i.ln() <= target).clamp(1, bias.currents.len() - 1);
        let (x0, x1) = (bias.currents[k - 1].ln(), bias.currents[k].ln());
        Ok(Point::blend(bias.points[k - 1], bias.points[k], ((target - x0) / (x1 - x0)).clamp(0.0, 1.0)))
    }

    /// Operating point of a device of width `w_um` carrying `id` at source-to-bulk bias `vsb`.
    pub fn point(&self, id: f64, w_um: f64, vsb: f64) -> Result<Point, Error> {
        let id = positive("drain current", id)?;
        let w_um = positive("width", w_um)?;
        let per_square = id * self.l_um / w_um;
        let (k, share) = self.bracket(vsb)?;
        let low = Mos::at_bias(&self.biases[k], per_square)?;
        if share == 0.0 {
            return Ok(low);
        }
        let high = Mos::at_bias(&self.biases[k + 1], per_square)?;
        Ok(Point::blend(low, high, share))
    }

    /// Currents per square (A) and their operating points at one tabulated bias.
    pub fn curve(&self, vsb: f64) -> Result<(&[f64], &[Point]), Error> {
        let bias = self
            .biases
            .iter()
            .find(|bias| bias.vsb == vsb)
            .ok_or_else(|| Error::parameter("vsb", vsb, "not a bias of the device table"))?;
        Ok((&bias.currents, &bias.points))
    }

    pub fn gm(&self, id: f64, w_um: f64, vsb: f64) -> Result<f64, Error> {
        Ok(self.point(id, w_um, vsb)?.gm_id * id)
    }

    pub fn gds(&self, id: f64, w_um: f64, vsb: f64) -> Result<f64, Error> {
        Ok(self.point(id, w_um, vsb)?.gds_id * id)
    }

    pub fn vgs(&self, id: f64, w_um: f64, vsb: f64) -> Result<f64, Error> {
        Ok(self.point(id, w_um, vsb)?.vgs)
    }

    /// Total gate capacitance at the operating point, F.
    pub fn cgg(&self, id: f64, w_um: f64, vsb: f64) -> Result<f64, Error> {
        Ok(self.point(id, w_um, vsb)?.cgg_area * w_um * self.l_um)
    }

    pub fn threshold(&self, vsb: f64) -> Result<f64, Error> {
        let (k, share) = self.bracket(vsb)?;
        let low = self.biases[k].vt;
        Ok(if share == 0.0 { low } else { low + (self.biases[k + 1].vt - low) * share })
    }

    pub fn current_factor(&self, vsb: f64) -> Result<f64, Error> {
        let (k, share) = self.bracket(vsb)?;
        let low = self.biases[k].kp;
        Ok(if share == 0.0 { low } else { low + (self.biases[k + 1].kp - low) * share })
    }

    pub fn drain_junction(&self, w_um: f64) -> Result<f64, Error> {
        Ok(self.cjd * positive("width", w_um)?)
    }

    pub fn gate_drain_overlap(&self, w_um: f64) -> Result<f64, Error> {
        Ok(self.cgdo * positive("width", w_um)?)
    }

    /// Threshold sigma of one device, V.
    pub fn sigma_vt(&self, w_um: f64) -> Result<f64, Error> {
        Ok(self.avt / (positive("width", w_um)? * self.l_um).sqrt())
    }

    /// Relative current-factor sigma of one device.
    pub fn sigma_beta(&self, w_um: f64) -> Result<f64, Error> {
        Ok(self.abeta / (positive("width", w_um)? * self.l_um).sqrt())
    }
}

/// rppd sheet resistance (ohm) and cap_cmim capacitance per area (F/um2) and per perimeter (F/um).
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Passives {
    pub rsh: f64,
    pub cmim_area: f64,
    pub cmim_perimeter: f64,
}

impl Passives {
    /// rppd body resistance of a drawn width and length, heads left out.
    pub fn rppd(&self, w_um: f64, l_um: f64) -> Result<f64, Error> {
        Ok(self.rsh * positive("length", l_um)? / positive("width", w_um)?)
    }

    pub fn cmim(&self, w_um: f64, l_um: f64) -> Result<f64, Error> {
        let (w, l) = (positive("width", w_um)?, positive("length", l_um)?);
        Ok(self.cmim_area * w * l + self.cmim_perimeter * 2.0 * (w + l))
    }
}

/// n-well to substrate junction over reverse bias: area (F/um2), edge (F/um) and fixed (F) terms.
#[derive(Clone, Debug, PartialEq)]
pub struct WellJunction {
    pub points: Vec<(f64, f64, f64, f64)>,
}

impl WellJunction {
    pub fn capacitance(&self, area_um2: f64, perimeter_um: f64, bias: f64) -> Result<f64, Error> {
        let area = non_negative("well area", area_um2)?;
        let perimeter = non_negative("well perimeter", perimeter_um)?;
        let bias = finite("well bias", bias)?;
        let (first, last) = (self.points[0].0, self.points[self.points.len() - 1].0);
        if bias < first || bias > last {
            return Err(Error::parameter(
                "well bias",
                bias,
                format!("outside the device table, {} V to {} V", first, last),
            ));
        }
        let k = self.points.partition_point(|p| p.0 <= bias).clamp(1, self.points.len() - 1);
        let (a, b) = (self.points[k - 1], self.points[k]);
        let share = (bias - a.0) / (b.0 - a.0);
        let mix = |x: f64, y: f64| x + (y - x) * share;
        Ok(mix(a.1, b.1) * area + mix(a.2, b.2) * perimeter + mix(a.3, b.3))
    }
}

type Key = (String, String, String, String, String, String);

/// The device table: unit MOS operating points, mismatch, well junction and passives per corner.
#[derive(Clone, Debug, PartialEq)]
pub struct DeviceTable {
    source: String,
    rows: BTreeMap<Key, f64>,
}

fn key(corner: &str, device: &str, l: &str, bias: &str, current: &str, quantity: &str) -> Key {
    (corner.into(), device.into(), l.into(), bias.into(), current.into(), quantity.into())
}

fn label(value: f64) -> String {
    format!("{}", value)
}

impl DeviceTable {
    pub fn parse(text: &str, source: &str) -> Result<Self, Error> {
        let mut lines = text.lines().enumerate().map(|(k, line)| (k + 1, line.trim()));
        let header = lines.by_ref().find(|(_, line)| !line.starts_with('#'));
        match header {
            Some((_, line)) if line == COLUMNS => {}
            Some((number, line)) => {
                return Err(Error::Input(format!("{}:{}: columns {:?}, expected {:?}", source, number, line, COLUMNS)))
            }
            None => return Err(Error::Input(format!("{}: no column line, the table is empty", source))),
        }

        let mut rows = BTreeMap::new();
        for (line_number, line) in lines {
            let place = format!("{}:{}", source, line_number);
            let row = fields(line, 7, &place)?;
            if row[..6].iter().any(|field| field.is_empty()) {
                return Err(Error::Input(format!("{}: empty field", place)));
            }
            let value = number(row[6], "value", &place)?;

            // numeric keys are written back in one form, so 0.50 and 0.5 meet
            let canonical = |text: &str, what: &str| -> Result<String, Error> {
                if text == "-" {
                    Ok(text.to_string())
                } else {
                    Ok(label(number(text, what, &place)?))
                }
            };
            let key = (
                row[0].to_string(),
                row[1].to_string(),
                canonical(row[2], "l_um")?,
                canonical(row[3], "bias_v")?,
                canonical(row[4], "i_sq_ua")?,
                row[5].to_string(),
            );
            if rows.insert(key, value).is_some() {
                return Err(Error::Input(format!("{}: repeats an earlier row", place)));
            }
        }
        if rows.is_empty() {
            return Err(Error::Input(format!("{}: the table holds no rows", source)));
        }
        Ok(DeviceTable { source: source.to_string(), rows })
    }

    fn value(&self, key: Key) -> Result<f64, Error> {
        self.rows.get(&key).copied().ok_or_else(|| {
            let (corner, device, l, bias, current, quantity) = key;
            Error::Input(format!(
                "{}: no {} row for {} {} at l = {} um, bias {} V, {} uA per square",
                self.source, quantity, corner, device, l, bias, current
            ))
        })
    }

    pub fn has_corner(&self, corner: &str) -> bool {
        self.rows.keys().any(|key| key.0 == corner)
    }

    fn require_corner(&self, corner: &str) -> Result<(), Error> {
        if self.has_corner(corner) {
            Ok(())
        } else {
            Err(Error::Input(format!("{}: no rows for corner {}", self.source, corner)))
        }
    }

    /// Distinct numeric values of one key column over the rows that match the others.
    fn values_of(&self, filter: impl Fn(&Key) -> bool, pick: impl Fn(&Key) -> &String) -> Vec<f64> {
        let mut values: Vec<f64> =
            self.rows.keys().filter(|key| filter(key)).filter_map(|key| pick(key).parse::<f64>().ok()).collect();
        values.sort_by(|a, b| a.total_cmp(b));
        values.dedup();
        values
    }

    pub fn mos(&self, corner: &str, kind: MosKind, l_um: f64) -> Result<Mos, Error> {
        self.require_corner(corner)?;
        let device = kind.label();
        let l = label(l_um);
        let biases = self.values_of(|k| k.0 == corner && k.1 == device && k.2 == l && k.5 == "vt_v", |k| &k.3);
        if biases.is_empty() {
            return Err(Error::Input(format!(
                "{}: no {} rows at l = {} um for corner {}",
                self.source, device, l, corner
            )));
        }

        let mut table = Vec::new();
        for vsb in biases {
            let bias = label(vsb);
            let currents = self
                .values_of(|k| k.0 == corner && k.1 == device && k.2 == l && k.3 == bias && k.5 == "gm_id_v", |k| &k.4);
            if currents.len() < 2 {
                return Err(Error::Input(format!(
                    "{}: {} at l = {} um, bias {} V, corner {} has {} current points, two at least are needed",
                    self.source,
                    device,
                    l,
                    bias,
                    corner,
                    currents.len()
                )));
            }
            let mut points = Vec::new();
            for current in &currents {
                let at = |quantity: &str| self.value(key(corner, device, &l, &bias, &label(*current), quantity));
                points.push(Point {
                    vgs: at("vgs_v")?,
                    gm_id: positive_row(at("gm_id_v")?, "gm_id_v", &self.source)?,
                    gds_id: at("gds_id_v")?,
                    cgg_area: at("cgg_ff_um2")? * 1e-15,
                });
            }
            table.push(Bias {
                vsb,
                vt: self.value(key(corner, device, &l, &bias, "-", "vt_v"))?,
                kp: positive_row(
                    self.value(key(corner, device, &l, &bias, "-", "kp_ua_v2"))?,
                    "kp_ua_v2",
                    &self.source,
                )? * 1e-6,
                currents: currents.iter().map(|i| i * 1e-6).collect(),
                points,
            });
        }
        if table[0].vsb != 0.0 {
            return Err(Error::Input(format!("{}: {} at l = {} um has no rows at bias 0 V", self.source, device, l)));
        }

        Ok(Mos {
            kind,
            l_um,
            biases: table,
            cjd: self.value(key(corner, device, &l, "0", "-", "cjd_af_um"))? * 1e-18,
            cgdo: self.value(key(corner, device, &l, "0", "-", "cgdo_af_um"))? * 1e-18,
            avt: self.value(key(corner, device, "-", "-", "-", "avt_mv_um"))? * 1e-3,
            abeta: self.value(key(corner, device, "-", "-", "-", "abeta_pct_um"))? * 1e-2,
        })
    }

    pub fn passives(&self, corner: &str) -> Result<Passives, Error> {
        self.require_corner(corner)?;
        Ok(Passives {
            rsh: positive_row(self.value(key(corner, "rppd", "-", "-", "-", "rsh_ohm"))?, "rsh_ohm", &self.source)?,
            cmim_area: self.value(key(corner, "cap_cmim", "-", "-", "-", "c_af_um2"))? * 1e-18,
            cmim_perimeter: self.value(key(corner, "cap_cmim", "-", "-", "-", "cp_af_um"))? * 1e-18,
        })
    }

    pub fn well(&self, corner: &str) -> Result<WellJunction, Error> {
        self.require_corner(corner)?;
        let biases = self.values_of(|k| k.0 == corner && k.1 == "nwell" && k.5 == "cj_af_um2", |k| &k.3);
        if biases.len() < 2 {
            return Err(Error::Input(format!(
                "{}: corner {} has {} well biases, two at least are needed",
                self.source,
                corner,
                biases.len()
            )));
        }
        let mut points = Vec::new();
        for bias in biases {
            let at = |quantity: &str| self.value(key(corner, "nwell", "-", &label(bias), "-", quantity));
            points.push((bias, at("cj_af_um2")? * 1e-18, at("cjsw_af_um")? * 1e-18, at("cfix_af")? * 1e-18));
        }
        Ok(WellJunction { points })
    }
}

fn positive_row(value: f64, quantity: &str, source: &str) -> Result<f64, Error> {
    if value > 0.0 {
        Ok(value)
    } else {
        Err(Error::Input(format!("{}: {} must be positive, the table gives {}", source, quantity, value)))
    }
}

#[cfg(test)]
pub(crate) mod tests {
    use super::*;

    /// A small table: one nmos at l = 0.5 um, bias 0 V and 1 V, two current points each.
    pub(crate) fn small_table() -> String {
        let mut text = String::from("# written by hand\n");
        text += COLUMNS;
        text += "\n";
        for (bias, vt, shift) in [("0", 0.6, 0.0), ("1", 0.8, 0.2)] {
            text += &format!("tt,hv_nmos,0.5,{b},-,vt_v,{vt}\ntt,hv_nmos,0.5,{b},-,kp_ua_v2,100\n", b = bias, vt = vt);
            for (current, vgs, gm_id, cgg) in [("1", 0.7, 20.0, 2.0), ("10", 1.0, 10.0, 4.0)] {
                text += &format!(
                    "tt,hv_nmos,0.5,{b},{i},vgs_v,{v}\ntt,hv_nmos,0.5,{b},{i},gm_id_v,{g}\n\
                     tt,hv_nmos,0.5,{b},{i},gds_id_v,0.05\ntt,hv_nmos,0.5,{b},{i},cgg_ff_um2,{c}\n",
                    b = bias,
                    i = current,
                    v = vgs + shift,
                    g = gm_id,
                    c = cgg
                );
            }
        }
        text += "tt,hv_nmos,0.5,0,-,cjd_af_um,130\ntt,hv_nmos,0.5,0,-,cgdo_af_um,270\n";
        text += "tt,hv_nmos,-,-,-,avt_mv_um,7\ntt,hv_nmos,-,-,-,abeta_pct_um,0.5\n";
        text += "tt,rppd,-,-,-,rsh_ohm,260\ntt,cap_cmim,-,-,-,c_af_um2,1500\ntt,cap_cmim,-,-,-,cp_af_um,40\n";
        for (bias, cj) in [("1", 40.0), ("3", 30.0)] {
            text += &format!(
                "tt,nwell,-,{b},-,cj_af_um2,{cj}\ntt,nwell,-,{b},-,cjsw_af_um,300\ntt,nwell,-,{b},-,cfix_af,3000\n",
                b = bias,
                cj = cj
            );
        }
        text
    }

    fn close(a: f64, b: f64, tolerance: f64) -> bool {
        (a - b).abs() <= tolerance * b.abs()
    }

    #[test]
    fn interpolates_in_log_current_and_in_bias() {
        let table = DeviceTable::parse(&small_table(), "devices.csv").unwrap();
        let nmos = table.mos("tt", MosKind::HvNmos, 0.5).unwrap();

        // 10 um at 0.5 um is 20 squares: 20 uA is 1 uA and 200 uA is 10 uA per square
        assert!(close(nmos.gm(20e-6, 10.0, 0.0).unwrap(), 20.0 * 20e-6, 1e-12));
        assert!(close(nmos.gm(200e-6, 10.0, 0.0).unwrap(), 10.0 * 200e-6, 1e-12));

        // sqrt(10) uA per square sits halfway in log: gm/Id 15, vgs 0.85 V
        let middle = 20e-6 * 10f64.sqrt();
        assert!(close(nmos.point(middle, 10.0, 0.0).unwrap().gm_id, 15.0, 1e-9));
        assert!(close(nmos.vgs(middle, 10.0, 0.0).unwrap(), 0.85, 1e-9));

        // halfway in bias adds half the 0.2 V shift
        assert!(close(nmos.vgs(20e-6, 10.0, 0.5).unwrap(), 0.8, 1e-9));
        assert!(close(nmos.threshold(0.5).unwrap(), 0.7, 1e-9));

        // cgg 2 fF/um2 over 10 um by 0.5 um
        assert!(close(nmos.cgg(20e-6, 10.0, 0.0).unwrap(), 10e-15, 1e-9));
        assert!(close(nmos.drain_junction(10.0).unwrap(), 1.3e-15, 1e-9));
        assert!(close(nmos.sigma_vt(10.0).unwrap(), 7e-3 / 5f64.sqrt(), 1e-9));

        // kp 100 uA/V2, 20 squares, 0.2 V: 50e-6 * 20 * 0.04
    }

    #[test]
    fn refuses_points_beyond_the_table() {
        let table = DeviceTable::parse(&small_table(), "devices.csv").unwrap();
        let nmos = table.mos("tt", MosKind::HvNmos, 0.5).unwrap();

        let text = nmos.gm(19e-6, 10.0, 0.0).unwrap_err().to_string();
        assert!(text.contains("current per square = 0.9500 uA: outside the device table"), "{}", text);
        assert!(nmos.gm(201e-6, 10.0, 0.0).is_err());
        assert!(nmos.gm(20e-6, 10.0, 1.01).unwrap_err().to_string().contains("beyond the device table's 1 V"));
        assert!(nmos.gm(-1e-6, 10.0, 0.0).is_err());
        assert!(nmos.gm(20e-6, 0.0, 0.0).is_err());
        assert!(table.mos("tt", MosKind::HvPmos, 0.5).unwrap_err().to_string().contains("no hv_pmos rows"));
        assert!(table.mos("tt", MosKind::HvNmos, 1.0).is_err());
        assert!(table.mos("ff", MosKind::HvNmos, 0.5).unwrap_err().to_string().contains("no rows for corner ff"));
    }

    #[test]
    fn well_and_passives() {
        let table = DeviceTable::parse(&small_table(), "devices.csv").unwrap();
        let well = table.well("tt").unwrap();
        let passives = table.passives("tt").unwrap();

        // at 2 V: 35 aF/um2 over 100 um2, 300 aF/um over 40 um, 3 fF fixed
        let c = well.capacitance(100.0, 40.0, 2.0).unwrap();
        assert!(close(c, 3.5e-15 + 12e-15 + 3e-15, 1e-9), "{}", c);
        assert!(well.capacitance(100.0, 40.0, 3.5).is_err());
        assert!(close(passives.rppd(0.5, 50.0).unwrap(), 26e3, 1e-12));
        assert!(close(passives.cmim(10.0, 10.0).unwrap(), 150e-15 + 1.6e-15, 1e-9));
    }

    #[test]
    fn missing_and_garbled_tables_fail() {
        assert!(DeviceTable::parse("", "d.csv").unwrap_err().to_string().contains("no column line"));
        assert!(DeviceTable::parse(COLUMNS, "d.csv").unwrap_err().to_string().contains("holds no rows"));

        let cases = [
            ("tt,hv_nmos,0.5,0,-,vt_v\n", "d.csv:2: 6 fields where 7"),
            ("tt,hv_nmos,0.5,0,-,vt_v,low\n", "d.csv:2: value \"low\""),
            ("tt,hv_nmos,half,0,-,vt_v,0.6\n", "d.csv:2: l_um"),
            ("tt,hv_nmos,0.5,,-,vt_v,0.6\n", "d.csv:2: empty field"),
            ("tt,hv_nmos,0.5,0,-,vt_v,0.6\ntt,hv_nmos,0.50,0,-,vt_v,0.6\n", "d.csv:3: repeats an earlier row"),
        ];
        for (rows, expected) in cases {
            let text = DeviceTable::parse(&format!("{}\n{}", COLUMNS, rows), "d.csv").unwrap_err().to_string();
            assert!(text.contains(expected), "{:?}: {}", rows, text);
        }

        // a table without one operating point
        let short = small_table().replace("tt,hv_nmos,0.5,1,10,gds_id_v,0.05\n", "");
        let table = DeviceTable::parse(&short, "d.csv").unwrap();
        let text = table.mos("tt", MosKind::HvNmos, 0.5).unwrap_err().to_string();
        assert!(text.contains("no gds_id_v row for tt hv_nmos at l = 0.5 um, bias 1 V, 10 uA per square"), "{}", text);
    }

    #[test]
    fn reads_the_committed_table() {
        let table = DeviceTable::parse(include_str!("../devices.csv"), "devices.csv").unwrap();

        for corner in ["tt", "ss_rwcs_cwcs", "ss_rbcs_cbcs", "ff_rwcs_cwcs", "ff_rbcs_cbcs", "sf", "fs"] {
            for kind in [MosKind::HvNmos, MosKind::HvPmos] {
                for l in [0.5, 1.0] {
                    let mos = table.mos(corner, kind, l).unwrap();
                    assert!(mos.threshold(0.0).unwrap() > 0.3 && mos.threshold(0.0).unwrap() < 1.0);
                }
            }
            assert!(table.well(corner).is_ok());
        }
        assert_eq!(table.passives("ss_rbcs_cbcs").unwrap().rsh, 234.0);
        assert_eq!(table.passives("ss_rwcs_cwcs").unwrap().rsh, 286.0);
        assert_eq!(table.passives("tt").unwrap().rsh, 260.0);
        assert!(close(table.passives("ff_rbcs_cbcs").unwrap().cmim_area, 1.35e-15, 1e-9));
    }
}
